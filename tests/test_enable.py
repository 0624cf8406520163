# ------------------------------------------------------------------
# test_enable.py   settling after enable on known traces
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.enable import settle_time, window_mean

VREF  = 0.9
SHIFT = 0.35
RUN   = 20e-3
TAU   = 0.5e-3
STEP  = 0.5


def time_axis():
    # Uneven steps, fine near the start, like a transient
    return np.unique(np.concatenate((np.linspace(0, 2e-3, 4001), np.linspace(2e-3, RUN, 3601))))


def exponential(t, final=VREF + SHIFT, step=STEP):
    return final - step * np.exp(-t / TAU)


# ------------------------------------------------------------------ settling

def test_exponential_settling():
    t = time_axis()
    expected = TAU * math.log(STEP / 10e-3)
    out1 = VREF + 0.05 * np.exp(-t / TAU)
    assert settle_time(t, exponential(t), out1, VREF, SHIFT) == pytest.approx(expected, rel=0.02)


def test_settling_from_above():
    t = time_axis()
    expected = TAU * math.log(0.2 / 10e-3)
    out = exponential(t, step=-0.2)
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT) == pytest.approx(expected, rel=0.02)


def test_time_from_first_row():
    t = time_axis()
    expected = TAU * math.log(STEP / 10e-3)
    assert settle_time(t + 1e-3, exponential(t), VREF + 0 * t, VREF, SHIFT) == \
        pytest.approx(expected, rel=0.02)


def test_never_outside():
    t = time_axis()
    out = VREF + SHIFT + 2e-3 * np.sin(2 * np.pi * 1e3 * t)
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT) == 0.0


def test_railed_trace():
    t = time_axis()
    out = np.minimum(1.8, VREF + SHIFT + 2.0 * (1 - np.exp(-t / TAU)))
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT) == pytest.approx(RUN)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_offset_trace(offset):
    t = time_axis()
    out = exponential(t, final=VREF + SHIFT + offset)
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT) == pytest.approx(RUN)


def test_first_stage_off_level():
    t = time_axis()
    assert settle_time(t, exponential(t), VREF + 0.1 + 0 * t, VREF, SHIFT) == pytest.approx(RUN)


def test_still_moving_at_the_end():
    t = time_axis()
    out = VREF + SHIFT + 20e-3 * np.sin(2 * np.pi * 2e3 * t)
    assert RUN - 0.25e-3 < settle_time(t, out, VREF + 0 * t, VREF, SHIFT) <= RUN
    out = VREF + SHIFT + 20e-3 * np.cos(2 * np.pi * 2e3 * t)
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT) == pytest.approx(RUN)


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 0.5e-3, 0.9e-3, 0.95e-3, 1.0e-3, 2.0e-3])
    v = np.array([5.0, 5.0, 1.0, 1.0, 1.0, 1.0])
    assert window_mean(t, v, 1e-3) == pytest.approx(1.0)
    with pytest.raises(DataError, match="shorter"):
        window_mean(t, v, 3e-3)


# ------------------------------------------------------------------ main

def write_run(write_table, path, tau, shift):
    t = time_axis()
    out = VREF + shift - STEP * np.exp(-t / tau)
    write_table(path, {"time": t, "v(out)": out, "v(xdut.out1)": VREF + 0 * t})


def write_targets(folder, shift_high=0.35, shift_low=0.25):
    (folder / "enable_targets.txt").write_text(
        f"vref = {VREF}\nshift_high = {shift_high}\nshift_low = {shift_low}\n")


def test_main(tmp_path, write_table, run_module, figures):
    write_run(write_table, tmp_path / "enable_high.txt", 0.3e-3, 0.35)
    write_run(write_table, tmp_path / "enable_low.txt", 0.8e-3, 0.25)
    write_targets(tmp_path)
    result = run_module("enable", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed)[:2] == ["settle_high_ms", "settle_low_ms"]
    assert printed["settle_high_ms"] == pytest.approx(0.3 * math.log(50), rel=0.02)
    assert printed["settle_low_ms"] == pytest.approx(0.8 * math.log(50), rel=0.02)
    assert printed["out_level_high_mv"] < 0.1 and printed["out1_level_low_mv"] < 0.1


def test_main_swapped_shifts(tmp_path, write_table, run_module, figures):
    write_run(write_table, tmp_path / "enable_high.txt", 0.3e-3, 0.35)
    write_run(write_table, tmp_path / "enable_low.txt", 0.8e-3, 0.25)
    write_targets(tmp_path, shift_high=0.25, shift_low=0.35)
    result = run_module("enable", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["settle_high_ms"] == pytest.approx(20.0)
    assert printed["settle_low_ms"] == pytest.approx(20.0)
    assert printed["out_level_high_mv"] == pytest.approx(100.0, rel=0.01)
    assert printed["out_level_low_mv"] == pytest.approx(100.0, rel=0.01)


def test_main_missing_file(tmp_path, write_table, run_module):
    write_run(write_table, tmp_path / "enable_high.txt", 0.3e-3, 0.35)
    write_run(write_table, tmp_path / "enable_low.txt", 0.8e-3, 0.25)
    result = run_module("enable", tmp_path)
    assert result.returncode != 0
    assert "enable_targets.txt" in result.stderr
