# ------------------------------------------------------------------
# test_cmrr.py   common-mode rejection on known phasors
# ------------------------------------------------------------------

import math

import pytest

from petalyn.cmrr import cmrr_db, cmrr_from_file
from petalyn.data import DataError

# 100 V/V differential against 0.03 V/V common mode, 70.46 dB
DIFFERENTIAL = 60 - 80j
COMMON       = 0.018 + 0.024j


def ratio_db(a, b):
    return 20 * math.log10(abs(a) / abs(b))


def write_phasors(write_table, path, out_dm, out_cm, frequency=1e3):
    return write_table(path, {"frequency": [frequency], "out_dm": [complex(out_dm)],
                              "out_cm": [complex(out_cm)]})


# ------------------------------------------------------------------ ratio

def test_known_ratio():
    expected = ratio_db(DIFFERENTIAL, COMMON)
    assert expected == pytest.approx(70.46, abs=0.05)
    assert cmrr_db(DIFFERENTIAL, COMMON) == pytest.approx(expected, abs=1e-6)


def test_factor_of_two_shows():
    assert cmrr_db(DIFFERENTIAL, COMMON / 2) - cmrr_db(DIFFERENTIAL, COMMON) == \
        pytest.approx(6.02, abs=0.01)


def test_phase_does_not_matter():
    assert cmrr_db(-DIFFERENTIAL, 1j * COMMON) == pytest.approx(cmrr_db(DIFFERENTIAL, COMMON))


def test_zero_outputs():
    with pytest.raises(DataError, match="common-mode output is zero"):
        cmrr_db(DIFFERENTIAL, 0)
    with pytest.raises(DataError, match="differential output is zero"):
        cmrr_db(0, COMMON)


# ------------------------------------------------------------------ files

def test_file_columns_in_order(tmp_path, write_table):
    path = write_phasors(write_table, tmp_path / "cmrr_high.txt", DIFFERENTIAL, COMMON)
    assert cmrr_from_file(path) == pytest.approx(70.46, abs=0.05)
    path = write_phasors(write_table, tmp_path / "cmrr_low.txt", COMMON, DIFFERENTIAL)
    assert cmrr_from_file(path) == pytest.approx(-70.46, abs=0.05)


def test_file_wrong_frequency(tmp_path, write_table):
    path = write_phasors(write_table, tmp_path / "cmrr_high.txt", DIFFERENTIAL, COMMON, 100.0)
    with pytest.raises(DataError, match="cmrr_high.txt: row is at 100 Hz"):
        cmrr_from_file(path)


def test_file_real_column(tmp_path):
    path = tmp_path / "cmrr_high.txt"
    path.write_text(" frequency out_dm out_cm\n 1000 97.9 0.003\n")
    with pytest.raises(DataError, match="cmrr_high.txt: column out_dm must be complex"):
        cmrr_from_file(path)


# ------------------------------------------------------------------ main

def write_both(write_table, folder):
    write_phasors(write_table, folder / "cmrr_high.txt", DIFFERENTIAL, COMMON)
    write_phasors(write_table, folder / "cmrr_low.txt", DIFFERENTIAL, 4 * COMMON)


def test_main(tmp_path, write_table, run_module, figures):
    write_both(write_table, tmp_path)
    result = run_module("cmrr", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["cmrr_high_db", "cmrr_low_db"]
    assert printed["cmrr_high_db"] == pytest.approx(70.46, abs=0.05)
    assert printed["cmrr_low_db"] == pytest.approx(70.46 - 12.04, abs=0.05)


def test_main_ranges_not_swapped(tmp_path, write_table, run_module, figures):
    write_phasors(write_table, tmp_path / "cmrr_high.txt", DIFFERENTIAL, 4 * COMMON)
    write_phasors(write_table, tmp_path / "cmrr_low.txt", DIFFERENTIAL, COMMON)
    printed = figures(run_module("cmrr", tmp_path).stdout)
    assert printed["cmrr_high_db"] < printed["cmrr_low_db"] - 12


@pytest.mark.parametrize("name", ["cmrr_high.txt", "cmrr_low.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, name):
    write_both(write_table, tmp_path)
    (tmp_path / name).unlink()
    result = run_module("cmrr", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr and "cannot read" in result.stderr


@pytest.mark.parametrize("text, problem", [
    ("", "empty file"),
    (" frequency out_dm out_dm out_cm out_cm\n", "no data rows"),
    (" frequency out_dm out_dm out_cm out_cm\n 1000 97.9 -11.7 0.0009\n", "line 2 has 4 fields"),
    (" frequency out_dm out_dm out_cm out_cm\n 1000 97.9 -11.7 nan 0.002\n", "NaN"),
    (" frequency out_dm out_dm\n 1000 97.9 -11.7\n", "missing column out_cm"),
    (" frequency out_dm out_dm out_cm out_cm\n 1000 97.9 -11.7 0 0\n", "common-mode output is zero"),
    (" frequency out_dm out_dm out_cm out_cm\n 900 1 0 1e-3 0\n 1000 1 0 1e-3 0\n",
     "2 rows"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, text, problem):
    write_both(write_table, tmp_path)
    (tmp_path / "cmrr_low.txt").write_text(text)
    result = run_module("cmrr", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "cmrr_low.txt" in result.stderr and problem in result.stderr
