# ------------------------------------------------------------------
# test_ac.py   gain and band corners on known filters
# ------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from petalyn.ac import band_corners, gain_db_at, spread_pct
from petalyn.data import DataError

SWEEP = np.logspace(-1, 6, 141)            # 0.1 Hz to 1 MHz, 20 points a decade


def band_pass(f, gain=100.0, f_low=20.0, f_high=8e3):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    low = s / (2 * np.pi * f_low)
    return gain * low / (1 + low) / (1 + s / (2 * np.pi * f_high))


def exact_corners(f_low, f_high):
    # The two poles interact, so solve for the true half-power points
    level = abs(band_pass(1e3, f_low=f_low, f_high=f_high)) / np.sqrt(2)
    error = lambda f: abs(band_pass(f, f_low=f_low, f_high=f_high)) - level
    return brentq(error, 1e-2, 1e3), brentq(error, 1e3, 1e7)


# ------------------------------------------------------------------ known filters

def test_band_pass_gain():
    h = band_pass(SWEEP)
    assert gain_db_at(SWEEP, h) == pytest.approx(20 * np.log10(abs(band_pass(1e3))), abs=0.01)
    assert gain_db_at(SWEEP, h) == pytest.approx(40.0, abs=0.1)
    assert gain_db_at(SWEEP, 2 * h) == pytest.approx(40.0 + 6.02, abs=0.1)


def test_band_pass_corners():
    f_low, f_high = band_corners(SWEEP, band_pass(SWEEP))
    true_low, true_high = exact_corners(20.0, 8e3)
    assert f_low == pytest.approx(true_low, rel=0.01)
    assert f_high == pytest.approx(true_high, rel=0.01)
    assert f_low == pytest.approx(20.0, rel=0.02)
    assert f_high == pytest.approx(8e3, rel=0.03)


def test_corners_follow_the_filter():
    f_low, f_high = band_corners(SWEEP, band_pass(SWEEP, f_low=50.0, f_high=4e3))
    true_low, true_high = exact_corners(50.0, 4e3)
    assert f_low == pytest.approx(true_low, rel=0.01)
    assert f_high == pytest.approx(true_high, rel=0.01)


def test_sign_does_not_matter():
    h = band_pass(SWEEP)
    assert band_corners(SWEEP, -h) == pytest.approx(band_corners(SWEEP, h))


def test_corner_outside_sweep():
    narrow = np.logspace(2, 6, 81)
    with pytest.raises(DataError, match="below the sweep"):
        band_corners(narrow, band_pass(narrow))
    narrow = np.logspace(-1, 3.5, 91)
    with pytest.raises(DataError, match="above the sweep"):
        band_corners(narrow, band_pass(narrow))


def test_spread_either_order():
    assert spread_pct(8e3, 9e3) == pytest.approx(12.5)
    assert spread_pct(9e3, 8e3) == pytest.approx(12.5)
    with pytest.raises(DataError):
        spread_pct(0.0, 8e3)


# ------------------------------------------------------------------ main

def write_range(write_table, path, f_low, f_high, gain=100.0):
    write_table(path, {"frequency": SWEEP,
                       "v(out)": band_pass(SWEEP, gain, f_low, f_high)})


@pytest.mark.parametrize("swap", [False, True])
def test_main(tmp_path, write_table, run_module, figures, swap):
    first, second = (20.0, 8e3), (60.0, 6.5e3)
    if swap:
        first, second = second, first
    write_range(write_table, tmp_path / "ac_high.txt", *first)
    write_range(write_table, tmp_path / "ac_low.txt", *second, gain=90.0)

    result = run_module("ac", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["gain_high_db", "gain_low_db", "fh_high_khz", "fh_low_khz",
                             "fh_spread_pct", "fl_high_hz", "fl_low_hz"]

    high_low, high_high = exact_corners(*first)
    low_low, low_high = exact_corners(*second)
    assert printed["gain_high_db"] == pytest.approx(
        20 * np.log10(abs(band_pass(1e3, 100.0, *first))), abs=0.01)
    assert printed["gain_low_db"] == pytest.approx(
        20 * np.log10(abs(band_pass(1e3, 90.0, *second))), abs=0.01)
    assert printed["fl_high_hz"] == pytest.approx(high_low, rel=0.01)
    assert printed["fl_low_hz"] == pytest.approx(low_low, rel=0.01)
    assert printed["fh_high_khz"] == pytest.approx(high_high / 1e3, rel=0.01)
    assert printed["fh_low_khz"] == pytest.approx(low_high / 1e3, rel=0.01)
    assert printed["fh_spread_pct"] == pytest.approx(
        (max(high_high, low_high) / min(high_high, low_high) - 1) * 100, rel=0.05)


def test_main_missing_file(tmp_path, write_table, run_module):
    write_range(write_table, tmp_path / "ac_high.txt", 20.0, 8e3)
    result = run_module("ac", tmp_path)
    assert result.returncode != 0
    assert "ac_low.txt" in result.stderr
    assert result.stdout == ""


def test_main_corner_outside_names_file(tmp_path, write_table, run_module):
    write_range(write_table, tmp_path / "ac_high.txt", 20.0, 8e3)
    write_range(write_table, tmp_path / "ac_low.txt", 20.0, 2e6)
    result = run_module("ac", tmp_path)
    assert result.returncode == 2
    assert "ac_low.txt" in result.stderr and "above the sweep" in result.stderr


def test_main_without_folder(tmp_path, run_module):
    result = run_module("ac", tmp_path / "nowhere")
    assert result.returncode == 2
    assert "nowhere" in result.stderr
