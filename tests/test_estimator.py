# ------------------------------------------------------------------
# test_estimator.py   four-phase counting and the floor estimate
# ------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.special import ndtr

from petalyn import estimator
from petalyn.data import DataError


def path_file(tmp_path, threshold="10", own="0", rows=None):
    if rows is None:
        frequency = np.logspace(0, 5.5, 300)
        s = 1j * frequency
        response = 1000 * (s / 300 / (1 + s / 300)) ** 2 / (1 + s / 5000)
        rows = [f"{f:.6g} {abs(h):.6g}" for f, h in zip(frequency, response)]
    text = f"threshold_mv = {threshold}\nown_noise_mv = {own}\n" + "\n".join(rows) + "\n"
    name = tmp_path / "path.txt"
    name.write_text(text)
    return name


# ---------------------------------------------------------------- phases

def test_each_phase_answers_its_own_tail():
    threshold = 10e-3
    x = np.array([15e-3, 15e-3, 15e-3, 15e-3, -15e-3, -15e-3, -15e-3, -15e-3, 0, 0, 0, 0])
    phase = np.arange(12) % 4
    found = estimator.beyond(x, phase, threshold)
    assert list(found) == [1, 1, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0]


def test_comparator_offset_moves_direct_and_swapped_oppositely():
    threshold, offset = 10e-3, 2e-3
    x = np.array([9e-3, 9e-3])
    upper = estimator.beyond(x, np.array([0, 1]), threshold, offset)
    assert list(upper) == [1, 0]
    x = np.array([11e-3, 11e-3])
    upper = estimator.beyond(x, np.array([0, 1]), threshold, -offset)
    assert list(upper) == [0, 1]


def test_fraction_without_offsets_is_the_gaussian_tail():
    assert estimator.beyond_fraction(11.6e-3, 10e-3) == pytest.approx(1 - ndtr(10 / 11.6), rel=1e-12)


@pytest.mark.parametrize("gain, comparator, residue", [
    (3e-3, 0.0, 0.0337), (0.0, 3e-3, 0.0337), (3e-3, 3e-3, 0.0663), (2e-3, 2e-3, 0.0296)])
def test_offset_residue_reads_high_by_second_order(gain, comparator, residue):
    fraction = estimator.beyond_fraction(11.6e-3, 10e-3, gain, comparator)
    assert estimator.rms_from_fraction(fraction, 10e-3) / 11.6e-3 - 1 == pytest.approx(residue, abs=2e-4)


def test_opposite_offsets_read_alike():
    first = estimator.beyond_fraction(11.6e-3, 10e-3, 2e-3, -1e-3)
    second = estimator.beyond_fraction(11.6e-3, 10e-3, -2e-3, 1e-3)
    assert first == pytest.approx(second, rel=1e-12)


# ---------------------------------------------------------------- decision

def test_decision_holds_between_thresholds():
    assert estimator.decide(120, 110, 90, 1) == 0
    assert estimator.decide(80, 110, 90, 0) == 1
    assert estimator.decide(100, 110, 90, 0) == 0
    assert estimator.decide(100, 110, 90, 1) == 1


def test_count_thresholds_bracket_the_threshold(tmp_path):
    path = estimator.read_path(path_file(tmp_path))
    up, down = estimator.count_thresholds(path, 4096)
    middle = 4096 * estimator.beyond_fraction(path.comparator_rms(estimator.FLOOR_THRESHOLD), path.threshold)
    assert down < middle < up
    assert 1.05 < up / middle < 1.3 and 0.75 < down / middle < 0.95


# ---------------------------------------------------------------- path

def test_noise_bandwidth_of_a_known_response(tmp_path):
    frequency = np.linspace(0, 20e3, 2001)
    gain = np.where((frequency >= 1e3) & (frequency <= 5e3), 100.0, 0.0)
    rows = [f"{f:.6g} {g:.6g}" for f, g in zip(frequency, gain)]
    path = estimator.read_path(path_file(tmp_path, rows=rows))
    assert path.gain == 100.0
    assert path.noise_bandwidth == pytest.approx(4000, rel=0.01)


def test_floor_round_trip(tmp_path):
    path = estimator.read_path(path_file(tmp_path, own="4"))
    for floor in (5e-6, 11.3e-6, 30e-6):
        assert path.floor_from_rms(path.comparator_rms(floor)) == pytest.approx(floor, rel=1e-9)


def test_estimate_follows_the_floor(tmp_path):
    path = estimator.read_path(path_file(tmp_path, own="2"))
    quiet = estimator.Electrode(11.3e-6, spike_occupancy=0, field_rms=0)
    found = estimator.counts(path, quiet, 40, 4096, seed=3)
    estimate = estimator.estimate_floor(found, 4096, path)
    assert np.mean(estimate) == pytest.approx(11.3e-6, rel=0.03)

    doubled = estimator.Electrode(22.6e-6, spike_occupancy=0, field_rms=0)
    found = estimator.counts(path, doubled, 40, 4096, seed=3)
    assert np.mean(estimator.estimate_floor(found, 4096, path)) == pytest.approx(22.6e-6, rel=0.04)


def test_field_potential_is_filtered_out(tmp_path):
    path = estimator.read_path(path_file(tmp_path))
    field = estimator.Electrode(11.3e-6, spike_occupancy=0, field_rms=100e-6)
    found = estimator.counts(path, field, 30, 4096, seed=5)
    assert np.mean(estimator.estimate_floor(found, 4096, path)) == pytest.approx(11.3e-6, rel=0.05)


# ---------------------------------------------------------------- bad input

def test_missing_path_file(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        estimator.read_path(tmp_path / "absent.txt")


def test_path_file_without_threshold(tmp_path):
    name = tmp_path / "path.txt"
    name.write_text("own_noise_mv = 1\n" + "\n".join(f"{f} 1" for f in range(1, 20)))
    with pytest.raises(DataError, match="threshold_mv"):
        estimator.read_path(name)


def test_garbled_path_row(tmp_path):
    rows = [f"{f} 1" for f in range(1, 20)] + ["30 one"]
    with pytest.raises(DataError, match="non-numeric"):
        estimator.read_path(path_file(tmp_path, rows=rows))


def test_empty_path_file(tmp_path):
    name = tmp_path / "path.txt"
    name.write_text("")
    with pytest.raises(DataError, match="threshold_mv"):
        estimator.read_path(name)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert estimator.main(["stats", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
