# ------------------------------------------------------------------
# test_floors.py   seeded electrode floors for the visit bench
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from petalyn import floors
from petalyn.data import DataError

CASES = Path(__file__).parent / "cases"


def test_band_rms_of_a_sine():
    time = np.arange(4001) * floors.STEP
    inside = 2e-3 * np.sqrt(2) * np.sin(2 * np.pi * 1000 * time)
    outside = 1.0 * np.sin(2 * np.pi * 50 * time)
    assert floors.band_rms(inside + outside, floors.BAND) == pytest.approx(2e-3, rel=0.02)


def test_each_sequence_has_one_volt_in_its_band():
    for band in (floors.BAND, floors.FIELD):
        assert floors.band_rms(floors.sequence(5, band), band) == pytest.approx(1.0, rel=1e-9)


def test_field_stays_under_its_corner():
    values = floors.sequence(7, floors.FIELD)
    assert floors.band_rms(values, (150.0, 5000.0)) < 1e-6


def test_committed_files_match_the_generator():
    floors.check(CASES)


def test_a_changed_file_is_caught(tmp_path):
    floors.write(tmp_path)
    target = tmp_path / "visit_monitor.pwl"
    lines = target.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " 9.0"
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="visit_monitor.pwl"):
        floors.check(tmp_path)


def test_a_missing_file_is_named(tmp_path):
    with pytest.raises(DataError, match="visit_floor_p.pwl"):
        floors.check(tmp_path)
