# ------------------------------------------------------------------
# test_rangechange.py   settling after range edges
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.rangechange import edge_settle

VREF       = 0.9
VDD        = 1.8
STEP       = 0.1
SHIFT_LOW  = 0.30
SHIFT_HIGH = 0.35
FALL       = 2e-3
RISE       = 8e-3
END        = 14e-3


def pulse(t, start, end, edge=2e-6):
    # High from 5 us after start, falls through vdd/2 at end
    rise = np.clip((t - start - 5e-6) / edge + 0.5, 0, 1)
    fall = np.clip((end - t) / edge + 0.5, 0, 1)
    return VDD * np.minimum(rise, fall)


def trace(tau_fall, tau_rise, pulse_fall=0.5e-3, pulse_rise=0.5e-3):
    t = np.linspace(0, END, 14001)
    out = np.full_like(t, VREF + SHIFT_HIGH)
    after_fall = (t >= FALL) & (t < RISE)
    after_rise = t >= RISE
    out[after_fall] = VREF + SHIFT_LOW + STEP * np.exp(-(t[after_fall] - FALL) / tau_fall)
    out[after_rise] = VREF + SHIFT_HIGH - STEP * np.exp(-(t[after_rise] - RISE) / tau_rise)
    settle = np.maximum(pulse(t, FALL, FALL + pulse_fall), pulse(t, RISE, RISE + pulse_rise))
    return t, out, VREF + 0 * t, settle


def both_edges(t, out, out1, settle):
    fall = edge_settle(t, out, out1, settle, FALL, RISE, VREF, SHIFT_LOW, VDD)
    rise = edge_settle(t, out, out1, settle, RISE, END, VREF, SHIFT_HIGH, VDD)
    return fall, rise


def band_entry(tau):
    return tau * math.log(STEP / 10e-3)


# ------------------------------------------------------------------ settling

def test_output_sets_both_edges():
    fall, rise = both_edges(*trace(0.3e-3, 0.6e-3, 0.1e-3, 0.1e-3))
    assert fall == pytest.approx(band_entry(0.3e-3), rel=0.02)
    assert rise == pytest.approx(band_entry(0.6e-3), rel=0.02)


def test_pulse_sets_both_edges():
    # Output inside the band from the edge, held there by the reset
    t, _, out1, settle = trace(0.3e-3, 0.3e-3, 0.45e-3, 0.9e-3)
    out = np.where((t >= FALL) & (t < RISE), VREF + SHIFT_LOW, VREF + SHIFT_HIGH)
    fall, rise = both_edges(t, out, out1, settle)
    assert fall == pytest.approx(0.45e-3, abs=2e-6)
    assert rise == pytest.approx(0.9e-3, abs=2e-6)


def test_pulse_later_at_fall_output_later_at_rise():
    fall, rise = both_edges(*trace(0.3e-3, 0.6e-3, 1.2e-3, 0.5e-3))
    assert band_entry(0.3e-3) < 1.2e-3
    assert fall == pytest.approx(1.2e-3, abs=2e-6)
    assert rise == pytest.approx(band_entry(0.6e-3), rel=0.02)


def test_output_later_at_fall_pulse_later_at_rise():
    fall, rise = both_edges(*trace(0.6e-3, 0.3e-3, 0.5e-3, 1.2e-3))
    assert band_entry(0.3e-3) < 1.2e-3
    assert fall == pytest.approx(band_entry(0.6e-3), rel=0.02)
    assert rise == pytest.approx(1.2e-3, abs=2e-6)


@pytest.mark.parametrize("level", [VDD, 0.0])
def test_settle_never_falls(level):
    t, out, out1, settle = trace(0.3e-3, 0.3e-3)
    stuck = np.where(t >= FALL, level, settle)
    fall, rise = both_edges(t, out, out1, stuck)
    assert fall == pytest.approx(RISE - FALL, abs=2e-6)
    assert rise == pytest.approx(END - RISE, abs=2e-6)


def test_settle_high_again_at_window_end():
    t, out, out1, settle = trace(0.3e-3, 0.3e-3)
    settle = np.maximum(settle, pulse(t, RISE - 0.2e-3, END))
    fall = edge_settle(t, out, out1, settle, FALL, RISE, VREF, SHIFT_LOW, VDD)
    assert fall == pytest.approx(RISE - FALL, abs=2e-6)


def test_wrong_level_reads_window_length():
    t, out, out1, settle = trace(0.3e-3, 0.3e-3)
    figure = edge_settle(t, out, out1, settle, FALL, RISE, VREF, SHIFT_LOW + 0.1, VDD)
    assert figure == pytest.approx(RISE - FALL, abs=2e-6)


def test_empty_window():
    t, out, out1, settle = trace(0.3e-3, 0.3e-3)
    with pytest.raises(DataError, match="fewer than 10 samples"):
        edge_settle(t, out, out1, settle, 20e-3, 30e-3, VREF, SHIFT_LOW, VDD)


# ------------------------------------------------------------------ main

def write_range(write_table, folder, **trace_options):
    t, out, out1, settle = trace(**trace_options)
    write_table(folder / "range.txt",
                {"time": t, "v(out)": out, "v(xdut.out1)": out1, "v(xdut.settle)": settle})


def write_targets(folder, text=None):
    if text is None:
        text = f"vref = {VREF}\nvdd = {VDD}\nshift_high = {SHIFT_HIGH}\nshift_low = {SHIFT_LOW}\n"
    (folder / "range_targets.txt").write_text(text)


@pytest.mark.parametrize("options, fall_ms, rise_ms", [
    (dict(tau_fall=0.3e-3, tau_rise=0.6e-3, pulse_fall=1.2e-3, pulse_rise=0.5e-3),
     1.2, 0.6 * math.log(10)),
    (dict(tau_fall=0.6e-3, tau_rise=0.3e-3, pulse_fall=0.5e-3, pulse_rise=1.2e-3),
     0.6 * math.log(10), 1.2),
])
def test_main(tmp_path, write_table, run_module, figures, options, fall_ms, rise_ms):
    write_range(write_table, tmp_path, **options)
    write_targets(tmp_path)
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["range_settle_fall_ms", "range_settle_rise_ms"]
    assert printed["range_settle_fall_ms"] == pytest.approx(fall_ms, rel=0.02)
    assert printed["range_settle_rise_ms"] == pytest.approx(rise_ms, rel=0.02)


def test_main_missing_range(tmp_path, run_module):
    write_targets(tmp_path)
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert "range.txt: cannot read" in result.stderr
    assert result.stdout == ""


def test_main_missing_targets(tmp_path, write_table, run_module):
    write_range(write_table, tmp_path, tau_fall=0.3e-3, tau_rise=0.3e-3)
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert "range_targets.txt: cannot read" in result.stderr
    assert result.stdout == ""


def test_main_targets_without_vdd(tmp_path, write_table, run_module):
    write_range(write_table, tmp_path, tau_fall=0.3e-3, tau_rise=0.3e-3)
    write_targets(tmp_path, f"vref = {VREF}\nshift_high = {SHIFT_HIGH}\nshift_low = {SHIFT_LOW}\n")
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert "range_targets.txt: missing vdd" in result.stderr


def test_main_without_settle_column(tmp_path, write_table, run_module):
    t, out, out1, _ = trace(0.3e-3, 0.3e-3)
    write_table(tmp_path / "range.txt", {"time": t, "v(out)": out, "v(xdut.out1)": out1})
    write_targets(tmp_path)
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert "range.txt: missing column v(xdut.settle)" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:50] + [lines[50].replace("e-", "x-", 1)] + lines[51:],
     "line 51 has a non-numeric field"),
    (lambda lines: lines[:50] + [" ".join(lines[50].split()[:3])] + lines[51:],
     "line 51 has 3 fields"),
    (lambda lines: [], "empty file"),
])
def test_main_garbled_range(tmp_path, write_table, run_module, damage, message):
    write_range(write_table, tmp_path, tau_fall=0.3e-3, tau_rise=0.3e-3)
    path = tmp_path / "range.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    write_targets(tmp_path)
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert f"range.txt: {message}" in result.stderr
    assert result.stdout == ""


def test_main_garbled_targets(tmp_path, write_table, run_module):
    write_range(write_table, tmp_path, tau_fall=0.3e-3, tau_rise=0.3e-3)
    write_targets(tmp_path, f"vref = {VREF}\nvdd = high\nshift_high = 0.35\nshift_low = 0.3\n")
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert "range_targets.txt: line 2 is not 'name = number'" in result.stderr


def test_main_short_run(tmp_path, write_table, run_module):
    t, out, out1, settle = trace(0.3e-3, 0.3e-3)
    keep = t <= 12e-3
    write_table(tmp_path / "range.txt", {"time": t[keep], "v(out)": out[keep],
                                         "v(xdut.out1)": out1[keep],
                                         "v(xdut.settle)": settle[keep]})
    write_targets(tmp_path)
    result = run_module("rangechange", tmp_path)
    assert result.returncode == 2
    assert "before the last window" in result.stderr
