# ------------------------------------------------------------------
# test_enable.py   settling after enable on known traces
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.enable import falling_edge, settle_time, window_mean

VREF  = 0.9
SHIFT = 0.35
VDD   = 1.8
RUN   = 20e-3
TAU   = 0.5e-3
STEP  = 0.5


def time_axis():
    # Uneven steps, fine near the start, like a transient
    return np.unique(np.concatenate((np.linspace(0, 2e-3, 4001), np.linspace(2e-3, RUN, 3601))))


def exponential(t, final=VREF + SHIFT, step=STEP):
    return final - step * np.exp(-t / TAU)


def settle_pulse(t, end, edge=2e-6):
    # High from 10 us, falls through vdd/2 at end
    rise = np.clip((t - 10e-6) / edge + 0.5, 0, 1)
    fall = np.clip((end - t) / edge + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall)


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


# ------------------------------------------------------------------ settle pulse

def test_pulse_end_crossing():
    t = time_axis()
    assert falling_edge(t, settle_pulse(t, 0.57e-3), VDD / 2) == pytest.approx(0.57e-3, abs=1e-7)
    assert falling_edge(t, VDD - settle_pulse(t, 0.57e-3), VDD / 2) is None


def test_pulse_ends_after_output():
    # Output at its target through the reset, as at ss_cold
    t = time_axis()
    out = VREF + SHIFT + 0.2 * np.exp(-t / 10e-6)
    settle = settle_pulse(t, 0.57e-3)
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT) < 0.1e-3
    assert settle_time(t, out, VREF + 0 * t, VREF, SHIFT, settle, VDD) == \
        pytest.approx(0.57e-3, abs=1e-6)


def test_output_enters_after_pulse():
    t = time_axis()
    expected = TAU * math.log(STEP / 10e-3)
    settle = settle_pulse(t, 0.45e-3)
    assert settle_time(t, exponential(t), VREF + 0 * t, VREF, SHIFT, settle, VDD) == \
        pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("level", [VDD, 0.0])
def test_settle_never_falls(level):
    t = time_axis()
    settle = level + 0 * t
    assert settle_time(t, exponential(t), VREF + 0 * t, VREF, SHIFT, settle, VDD) == \
        pytest.approx(RUN)


def test_settle_high_again_at_the_end():
    t = time_axis()
    settle = np.maximum(settle_pulse(t, 0.5e-3), settle_pulse(t + 5e-3, 30e-3))
    assert settle[-1] == VDD
    assert settle_time(t, exponential(t), VREF + 0 * t, VREF, SHIFT, settle, VDD) == \
        pytest.approx(RUN)


def test_settle_without_vdd():
    t = time_axis()
    with pytest.raises(DataError, match="vdd"):
        settle_time(t, exponential(t), VREF + 0 * t, VREF, SHIFT, settle_pulse(t, 0.5e-3))


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 0.5e-3, 0.9e-3, 0.95e-3, 1.0e-3, 2.0e-3])
    v = np.array([5.0, 5.0, 1.0, 1.0, 1.0, 1.0])
    assert window_mean(t, v, 1e-3) == pytest.approx(1.0)
    with pytest.raises(DataError, match="shorter"):
        window_mean(t, v, 3e-3)


# ------------------------------------------------------------------ main

def write_run(write_table, path, tau, shift, pulse_end=0.1e-3):
    t = time_axis()
    out = VREF + shift - STEP * np.exp(-t / tau)
    write_table(path, {"time": t, "v(out)": out, "v(xdut.out1)": VREF + 0 * t,
                       "v(xdut.settle)": settle_pulse(t, pulse_end)})


def write_targets(folder, shift_high=0.35, shift_low=0.25):
    (folder / "enable_targets.txt").write_text(
        f"vref = {VREF}\nvdd = {VDD}\nshift_high = {shift_high}\nshift_low = {shift_low}\n")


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


@pytest.mark.parametrize("high_end, low_end", [(3e-3, 0.1e-3), (0.1e-3, 3e-3)])
def test_main_pulse_in_either_range(tmp_path, write_table, run_module, figures,
                                    high_end, low_end):
    write_run(write_table, tmp_path / "enable_high.txt", 0.3e-3, 0.35, high_end)
    write_run(write_table, tmp_path / "enable_low.txt", 0.3e-3, 0.25, low_end)
    write_targets(tmp_path)
    result = run_module("enable", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    entry = 0.3 * math.log(50)
    assert printed["settle_high_ms"] == pytest.approx(max(entry, high_end * 1e3), rel=0.02)
    assert printed["settle_low_ms"] == pytest.approx(max(entry, low_end * 1e3), rel=0.02)


def test_main_missing_settle(tmp_path, write_table, run_module):
    write_run(write_table, tmp_path / "enable_high.txt", 0.3e-3, 0.35)
    t = time_axis()
    write_table(tmp_path / "enable_low.txt",
                {"time": t, "v(out)": exponential(t), "v(xdut.out1)": VREF + 0 * t})
    write_targets(tmp_path)
    result = run_module("enable", tmp_path)
    assert result.returncode == 2
    assert "enable_low.txt: missing column v(xdut.settle)" in result.stderr


def test_main_targets_without_vdd(tmp_path, write_table, run_module):
    write_run(write_table, tmp_path / "enable_high.txt", 0.3e-3, 0.35)
    write_run(write_table, tmp_path / "enable_low.txt", 0.8e-3, 0.25)
    (tmp_path / "enable_targets.txt").write_text("vref = 0.9\nshift_high = 0.35\nshift_low = 0.25\n")
    result = run_module("enable", tmp_path)
    assert result.returncode == 2
    assert "enable_targets.txt: missing vdd" in result.stderr
