# ------------------------------------------------------------------
# test_window.py   detector window, timing and out1 levels
# ------------------------------------------------------------------

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.window import hold_release, out1_levels, window_edges, window_margin, worst_levels

VREF = 0.88
VDD  = 1.8
HIGH = {"linear_upper": 0.30, "linear_lower": 0.28, "rail_upper": 0.80, "rail_lower": 0.76}
LOW  = {"linear_upper": 0.26, "linear_lower": 0.31, "rail_upper": 0.83, "rail_lower": 0.72}


def time_axis():
    return np.arange(0, 5.2e-3 + 1e-9, 1e-6)


def pulse(t, rise, fall, edge=2e-6):
    return VDD * np.minimum(np.clip((t - rise) / edge + 0.5, 0, 1),
                            np.clip((fall - t) / edge + 0.5, 0, 1))


def ramp(t):
    knots = np.array([0, 0.5, 0.501, 1.6, 1.601, 2.8, 2.801, 3.9, 3.901, 5.2]) * 1e-3
    return VREF + np.interp(t, knots, [0, 0, 0.3, 0.575, 0, 0, -0.3, -0.575, 0, 0])


def comparators(t, upper, lower):
    above_b = VDD * np.clip((VREF + upper - ramp(t)) / 2e-3 + 0.5, 0, 1)
    below = VDD * np.clip((VREF - lower - ramp(t)) / 2e-3 + 0.5, 0, 1)
    return above_b, below


def step_copy(t, hold=(20e-6, 45e-6), release=(0.3e-3, 0.6e-3)):
    above_b = VDD - pulse(t, 0.505e-3, 0.905e-3)
    below = pulse(t, 2.805e-3, 3.205e-3)
    trigger = np.maximum(pulse(t, 0.505e-3 + hold[0], 0.905e-3 + release[0]),
                         pulse(t, 2.805e-3 + hold[1], 3.205e-3 + release[1]))
    return above_b, below, trigger


def out1(t, levels):
    # Enable transient beyond both rails, then the four windows
    knots = [0, 0.2, 0.3, 0.4, 0.5, 1.0, 1.1, 1.2, 1.4, 1.5, 1.6,
             2.0, 2.01, 2.06, 2.2, 4.0, 4.01, 4.06, 4.2, 5.2]
    offsets = [0, 0.85, 0, -0.85, 0, 0, levels["linear_upper"], 0, 0, -levels["linear_lower"],
               0, 0, levels["rail_upper"], levels["rail_upper"], 0, 0, -levels["rail_lower"],
               -levels["rail_lower"], 0, 0]
    return VREF + np.interp(t, np.array(knots) * 1e-3, offsets)


def absolute(levels):
    return {name: VREF + value if name.endswith("upper") else VREF - value
            for name, value in levels.items()}


# ------------------------------------------------------------------ detector

@pytest.mark.parametrize("upper, lower", [(0.42, 0.38), (0.38, 0.42)])
def test_window_edges(upper, lower):
    t = time_axis()
    edges = window_edges(t, ramp(t), *comparators(t, upper, lower), VDD)
    assert edges == pytest.approx((VREF + upper, VREF - lower), abs=1e-6)


@pytest.mark.parametrize("hold, release", [((20e-6, 45e-6), (0.3e-3, 0.6e-3)),
                                           ((45e-6, 20e-6), (0.6e-3, 0.3e-3))])
def test_hold_release(hold, release):
    t = time_axis()
    assert hold_release(t, *step_copy(t, hold, release), VDD) == pytest.approx(
        {"upper_hold": hold[0], "upper_release": release[0],
         "lower_hold": hold[1], "lower_release": release[1]}, abs=1e-8)


def test_trigger_after_the_input_is_back():
    t = time_axis()
    with pytest.raises(DataError, match="after the upper input is back"):
        hold_release(t, *step_copy(t, hold=(0.5e-3, 45e-6)), VDD)


# ------------------------------------------------------------------ out1 and margin

def test_out1_levels():
    t = time_axis()
    assert out1_levels(t, out1(t, HIGH)) == pytest.approx(absolute(HIGH), abs=1e-9)
    with pytest.raises(DataError, match="no samples from 0.001 to 0.0012 s"):
        out1_levels(np.array([0, 5e-3]), np.array([VREF, VREF]))


@pytest.mark.parametrize("order", [(HIGH, LOW), (LOW, HIGH)])
def test_worst_levels_either_order(order):
    worst = {"linear_upper": 0.30, "linear_lower": 0.31, "rail_upper": 0.80, "rail_lower": 0.72}
    assert worst_levels([absolute(levels) for levels in order]) == \
        pytest.approx(absolute(worst), abs=1e-12)


@pytest.mark.parametrize("distances", [(0.05, 0.1, 0.2, 0.3), (0.3, 0.05, 0.1, 0.2),
                                       (0.2, 0.3, 0.05, 0.1), (0.1, 0.2, 0.3, 0.05)])
def test_margin_each_side(distances):
    levels = {"linear_upper": 0.4 - distances[0], "rail_upper": 0.4 + distances[1],
              "linear_lower": -0.4 + distances[2], "rail_lower": -0.4 - distances[3]}
    assert window_margin({"upper": 0.4, "lower": -0.4}, levels) == pytest.approx(0.05)


# ------------------------------------------------------------------ main

def write_runs(write_table, folder):
    t = time_axis()
    above_b, below, trigger = step_copy(t)
    ramp_above_b, ramp_below = comparators(t, 0.42, 0.38)
    write_table(folder / "window_high.txt", {
        "time": t, "v(ramp)": ramp(t), "v(xramp.above_b)": ramp_above_b,
        "v(xramp.below)": ramp_below, "v(xstep.above_b)": above_b, "v(xstep.below)": below,
        "v(trigger_step)": trigger, "i(vstep_sup)": -25e-9 + 0 * t, "v(xdut.out1)": out1(t, HIGH),
        "v(vref)": VREF + 0 * t, "v(vdd)": VDD + 0 * t})
    write_table(folder / "window_low.txt", {"time": t, "v(xdut.out1)": out1(t, LOW),
                                            "v(vref)": VREF + 0 * t, "v(vdd)": VDD + 0 * t})


def test_main(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path)
    result = run_module("window", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"window_upper_v": 0.42, "window_lower_v": 0.38,
                "hold_upper_us": 20, "hold_lower_us": 45,
                "release_upper_ms": 0.3, "release_lower_ms": 0.6,
                "out1_linear_upper_v": 0.30, "out1_linear_lower_v": 0.31,
                "out1_rail_upper_v": 0.80, "out1_rail_lower_v": 0.72,
                "window_margin_v": 0.07, "detector_idd_na": 25}
    printed = figures(result.stdout)
    assert list(printed) == list(expected)
    assert printed == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name, text, problem", [
    ("window_low.txt", None, "cannot read"),
    ("window_high.txt", "", "empty file"),
    ("window_high.txt", " time v(ramp)\n 0 0.9\n 1e-3 0.9 0.9\n", "line 3 has 3 fields"),
    ("window_high.txt", " time v(ramp)\n 0 0.9\n 1e-3 0.9\n", "missing column v(xramp.above_b)"),
    ("window_low.txt", " time v(xdut.out1)\n 0 0.9\n 5e-3 0.9\n", "no samples from 0.001"),
    ("window_low.txt", " time v(xdut.out1)\n 0 0.9\n 4e-3 0.9\n", "before 0.00407 s"),
])
def test_main_bad_file(tmp_path, write_table, run_damaged, name, text, problem):
    write_runs(write_table, tmp_path)
    result = run_damaged("window", tmp_path, name, text)
    assert name in result.stderr and problem in result.stderr

