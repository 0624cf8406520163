# ------------------------------------------------------------------
# test_psrr.py   supply rejection on known phasors
# ------------------------------------------------------------------

import math

import pytest

from petalyn.data import DataError
from petalyn.psrr import psrr_db, psrr_from_file

# 100 V/V differential against 0.01 V/V from the supply, 80.00 dB
DIFFERENTIAL = 60 - 80j
SUPPLY       = 0.006 + 0.008j


def ratio_db(a, b):
    return 20 * math.log10(abs(a) / abs(b))


def write_phasors(write_table, path, out_dm, out_supply, frequency=1e3):
    return write_table(path, {"frequency": [frequency], "out_dm": [complex(out_dm)],
                              "out_supply": [complex(out_supply)]})


# ------------------------------------------------------------------ ratio

def test_known_ratio():
    assert ratio_db(DIFFERENTIAL, SUPPLY) == pytest.approx(80.0, abs=1e-9)
    assert psrr_db(DIFFERENTIAL, SUPPLY) == pytest.approx(80.0, abs=1e-9)


def test_factor_of_two_shows():
    assert psrr_db(DIFFERENTIAL, 2 * SUPPLY) - psrr_db(DIFFERENTIAL, SUPPLY) == \
        pytest.approx(-6.02, abs=0.01)


def test_phase_does_not_matter():
    assert psrr_db(-DIFFERENTIAL, -1j * SUPPLY) == pytest.approx(80.0, abs=1e-9)


def test_zero_outputs():
    with pytest.raises(DataError, match="supply output is zero"):
        psrr_db(DIFFERENTIAL, 0)
    with pytest.raises(DataError, match="differential output is zero"):
        psrr_db(0, SUPPLY)


# ------------------------------------------------------------------ files

def test_file_columns_in_order(tmp_path, write_table):
    path = write_phasors(write_table, tmp_path / "psrr_high.txt", DIFFERENTIAL, SUPPLY)
    assert psrr_from_file(path) == pytest.approx(80.0, abs=1e-6)
    path = write_phasors(write_table, tmp_path / "psrr_low.txt", SUPPLY, DIFFERENTIAL)
    assert psrr_from_file(path) == pytest.approx(-80.0, abs=1e-6)


def test_file_wrong_frequency(tmp_path, write_table):
    path = write_phasors(write_table, tmp_path / "psrr_high.txt", DIFFERENTIAL, SUPPLY, 50.0)
    with pytest.raises(DataError, match="psrr_high.txt: row is at 50 Hz"):
        psrr_from_file(path)


def test_file_real_column(tmp_path):
    path = tmp_path / "psrr_high.txt"
    path.write_text(" frequency out_dm out_supply\n 1000 97.9 0.003\n")
    with pytest.raises(DataError, match="psrr_high.txt: column out_dm must be complex"):
        psrr_from_file(path)


# ------------------------------------------------------------------ main

def write_both(write_table, folder):
    write_phasors(write_table, folder / "psrr_high.txt", DIFFERENTIAL, SUPPLY)
    write_phasors(write_table, folder / "psrr_low.txt", DIFFERENTIAL, 10 * SUPPLY)


def test_main(tmp_path, write_table, run_module, figures):
    write_both(write_table, tmp_path)
    result = run_module("psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["psrr_high_db", "psrr_low_db"]
    assert printed["psrr_high_db"] == pytest.approx(80.0, abs=0.01)
    assert printed["psrr_low_db"] == pytest.approx(60.0, abs=0.01)


def test_main_ranges_not_swapped(tmp_path, write_table, run_module, figures):
    write_phasors(write_table, tmp_path / "psrr_high.txt", DIFFERENTIAL, 10 * SUPPLY)
    write_phasors(write_table, tmp_path / "psrr_low.txt", DIFFERENTIAL, SUPPLY)
    printed = figures(run_module("psrr", tmp_path).stdout)
    assert printed["psrr_high_db"] == pytest.approx(60.0, abs=0.01)
    assert printed["psrr_low_db"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("name", ["psrr_high.txt", "psrr_low.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, name):
    write_both(write_table, tmp_path)
    (tmp_path / name).unlink()
    result = run_module("psrr", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr and "cannot read" in result.stderr


@pytest.mark.parametrize("text, problem", [
    ("", "empty file"),
    (" frequency out_dm out_dm out_supply out_supply\n", "no data rows"),
    (" frequency out_dm out_dm out_supply out_supply\n 1000 97.9 -11.7 0.0009\n",
     "line 2 has 4 fields"),
    (" frequency out_dm out_dm out_supply out_supply\n 1000 97.9 -11.7 nan 0.002\n", "NaN"),
    (" frequency out_dm out_dm\n 1000 97.9 -11.7\n", "missing column out_supply"),
    (" frequency out_dm out_dm out_supply out_supply\n 1000 97.9 -11.7 0 0\n",
     "supply output is zero"),
    (" frequency out_dm out_dm out_supply out_supply\n 900 1 0 1e-3 0\n 1000 1 0 1e-3 0\n",
     "2 rows"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, text, problem):
    write_both(write_table, tmp_path)
    (tmp_path / "psrr_low.txt").write_text(text)
    result = run_module("psrr", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "psrr_low.txt" in result.stderr and problem in result.stderr
