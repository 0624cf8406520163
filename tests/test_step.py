# ------------------------------------------------------------------
# test_step.py   output recovery on known step and blank responses
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.step import (RANGES, STEP_AT, STEPS, blank_fall, blank_recovery, overload_length,
                          recovery_time, settle_fall, step_recovery)

LEVEL = 1.25
VREF  = 0.9
VDD   = 1.8
RUN   = 6.1e-3
FALL  = 3.1e-3
RISE  = STEP_AT + 0.1e-3


def time_axis():
    return np.unique(np.concatenate((np.linspace(0, STEP_AT, 201),
                                     np.linspace(STEP_AT, RUN, 4101))))


def response(t, jump, tau, start=STEP_AT):
    after = t > start
    return LEVEL + np.where(after, jump * np.exp(-np.where(after, t - start, 0.0) / tau), 0.0)


def pulse(t, rise, fall=None, high=VDD, edge=2e-6):
    # Through high/2 at rise and at fall; no fall leaves it high to the end
    up = np.clip((t - rise) / edge + 0.5, 0, 1)
    down = 1.0 if fall is None else np.clip((fall - t) / edge + 0.5, 0, 1)
    return high * np.minimum(up, down)


def blank_pulse(t, high=VDD, edge=2e-6):
    return pulse(t, 1.9e-3, FALL, high, edge)


def railed(t, start, stop, swing=0.8):
    return VREF + swing * ((t > start) & (t < stop))


def step_table(t, out, settle, out1=None):
    return {"time": t, "v(out)": out, "v(xdut.out1)": VREF + 0 * t if out1 is None else out1,
            "v(xdut.settle)": settle, "v(vdd)": VDD + 0 * t}


def entry(tau, jump=0.5):
    return tau * math.log(abs(jump) / 10e-3)


# ------------------------------------------------------------------ recovery

@pytest.mark.parametrize("tau_pos, tau_neg", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_known_recovery_either_sign(tau_pos, tau_neg):
    t = time_axis()
    assert recovery_time(t, response(t, 0.5, tau_pos), STEP_AT) == \
        pytest.approx(entry(tau_pos), rel=0.01)
    assert recovery_time(t, response(t, -0.5, tau_neg), STEP_AT) == \
        pytest.approx(entry(tau_neg), rel=0.01)


def test_rest_level_is_before_the_start():
    # The level before 1.9 ms is the target, not the level at the end
    t = time_axis()
    out = response(t, -0.5, 0.4e-3) + 0.2 * (t < 1.95e-3)
    assert recovery_time(t, out, STEP_AT) == pytest.approx(RUN - STEP_AT)
    assert recovery_time(t, out + 0.2 * (t >= 1.95e-3), STEP_AT) == \
        pytest.approx(entry(0.4e-3), rel=0.01)


def test_never_leaves_the_band():
    assert recovery_time(time_axis(), response(time_axis(), 5e-3, 0.3e-3), STEP_AT) == 0.0


def test_pulse_end_holds_the_figure():
    t = time_axis()
    out = response(t, 0.5, 0.2e-3)
    assert recovery_time(t, out, STEP_AT, STEP_AT + 1.5e-3) == pytest.approx(1.5e-3)
    assert recovery_time(t, out, STEP_AT, STEP_AT + 0.3e-3) == \
        pytest.approx(entry(0.2e-3), rel=0.01)
    assert recovery_time(t, out, STEP_AT, math.inf) == pytest.approx(RUN - STEP_AT)


@pytest.mark.parametrize("start, problem", [(7e-3, "before 0.007 s"),
                                            (1.8e-3, "rest window ends")])
def test_bad_start(start, problem):
    t = time_axis()
    with pytest.raises(DataError, match=problem):
        recovery_time(t, response(t, 0.5, 0.3e-3), start)


# ------------------------------------------------------------------ settle

def test_settle_fall_after_the_start():
    t = time_axis()
    assert settle_fall(t, pulse(t, RISE, 3.2e-3), STEP_AT, VDD) == pytest.approx(3.2e-3, abs=1e-7)
    assert settle_fall(t, pulse(t, 1e-3, 2.4e-3), STEP_AT, VDD) == pytest.approx(2.4e-3, abs=1e-7)
    assert settle_fall(t, pulse(t, 0.0, 0.5e-3), STEP_AT, VDD) is None
    assert settle_fall(t, 0 * t, STEP_AT, VDD) is None
    assert settle_fall(t, pulse(t, RISE), STEP_AT, VDD) == math.inf


def test_settle_threshold_is_half_the_supply():
    # A 0.8 V settle is low on a 1.8 V supply and high on a 1.5 V one
    t = time_axis()
    settle = pulse(t, RISE, 3.2e-3, high=0.8)
    assert settle_fall(t, settle, STEP_AT, 1.8) is None
    assert settle_fall(t, settle, STEP_AT, 1.5) == pytest.approx(3.2e-3, abs=2e-6)


@pytest.mark.parametrize("settle, vdd, problem", [
    (lambda t: 0.9 + 0 * t, VDD, "settle ends at 0.9 V, between logic levels"),
    (lambda t: pulse(t, RISE, 3.2e-3, high=5.0), VDD, "outside the 1.8 V supply"),
    (lambda t: pulse(t, RISE, 3.2e-3) - 1.0, VDD, "outside the 1.8 V supply"),
    (lambda t: pulse(t, RISE, 3.2e-3), 0.0, "supply at 0 V"),
])
def test_garbled_settle(settle, vdd, problem):
    t = time_axis()
    with pytest.raises(DataError, match=problem):
        settle_fall(t, settle(t), STEP_AT, vdd)


def test_overload_length():
    t = time_axis()
    assert overload_length(t, railed(t, 2.01e-3, 2.13e-3), STEP_AT, 0.5) == \
        pytest.approx(0.12e-3, abs=2e-6)
    assert overload_length(t, railed(t, 2.2e-3, 2.3e-3) + railed(t, 2.5e-3, 3.0e-3, -0.8) - VREF,
                           STEP_AT, 0.5) == pytest.approx(0.5e-3, abs=3e-6)
    assert overload_length(t, railed(t, 2.1e-3, RUN + 1), STEP_AT, 0.5) == \
        pytest.approx(RUN - 2.1e-3, abs=2e-6)
    assert overload_length(t, railed(t, 2.1e-3, 3e-3, 0.4), STEP_AT, 0.5) == 0.0


# ------------------------------------------------------------------ steps

@pytest.mark.parametrize("tau, fall, expected", [
    (0.1e-3, 3.2e-3, 1.2e-3),                 # settle last, long after out
    (0.3e-3, 3.5e-3, 1.5e-3),                 # settle last, out 0.33 ms before
    (0.2e-3, 2.4e-3, entry(0.2e-3)),          # out last, settle short
    (0.5e-3, 2.8e-3, entry(0.5e-3)),          # out last, long tail
])
def test_step_takes_the_later_end(tau, fall, expected):
    t = time_axis()
    table = step_table(t, response(t, 0.5, tau), pulse(t, RISE, fall), railed(t, STEP_AT, RISE))
    assert step_recovery(table) == pytest.approx(expected, rel=0.005)


def test_step_with_settle_high_to_the_end():
    t = time_axis()
    table = step_table(t, response(t, 0.5, 0.1e-3), pulse(t, RISE), railed(t, STEP_AT, RISE))
    assert step_recovery(table) == pytest.approx(RUN - STEP_AT)


def test_step_with_out_outside_at_the_end():
    t = time_axis()
    out = response(t, 0.5, 0.1e-3) + 0.05 * (t > 5e-3)
    table = step_table(t, out, pulse(t, RISE, 3.2e-3), railed(t, STEP_AT, RISE))
    assert step_recovery(table) == pytest.approx(RUN - STEP_AT)


def test_step_inside_the_window():
    # Only the enable pulse, long before the step
    t = time_axis()
    table = step_table(t, response(t, 0.5, 0.3e-3), pulse(t, 0.0, 0.5e-3),
                       railed(t, STEP_AT, STEP_AT + 40e-6))
    assert step_recovery(table) == pytest.approx(entry(0.3e-3), rel=0.005)
    table["v(out)"] = response(t, 5e-3, 0.3e-3)
    assert step_recovery(table) == 0.0


@pytest.mark.parametrize("stop", [STEP_AT + 60e-6, STEP_AT + 0.13e-3, RUN + 1])
def test_step_without_the_detector(stop):
    t = time_axis()
    table = step_table(t, response(t, 0.5, 0.3e-3), pulse(t, 0.0, 0.5e-3),
                       railed(t, STEP_AT, stop))
    with pytest.raises(DataError, match="settle never rises after 0.002 s"):
        step_recovery(table)


# ------------------------------------------------------------------ blank

def blank_table(t, tau, settle_end):
    # Railed from the artefact, then a decay from the fall of blank
    out = np.where(t > STEP_AT, LEVEL + 0.5, LEVEL)
    out = np.where(t > FALL, response(t, 0.3, tau, FALL), out)
    table = step_table(t, out, pulse(t, 1.9e-3, settle_end))
    table["v(blank)"] = blank_pulse(t)
    return table


def test_blank_fall_edge():
    t = time_axis()
    assert blank_fall(t, blank_pulse(t)) == pytest.approx(FALL, abs=1e-7)
    assert blank_fall(t, blank_pulse(t, high=1.2, edge=20e-6)) == pytest.approx(FALL, abs=1e-7)


def test_bad_blank():
    t = time_axis()
    with pytest.raises(DataError, match="never rises"):
        blank_fall(t, blank_pulse(t, high=0.8))
    with pytest.raises(DataError, match="does not fall"):
        blank_fall(t, VDD * (t > 1.9e-3))


@pytest.mark.parametrize("tau, settle_end, expected", [
    (0.1e-3, FALL + 0.65e-3, 0.65e-3),                       # settle last
    (0.3e-3, FALL + 0.4e-3, 0.3e-3 * math.log(30)),          # out last
    (0.1e-3, None, RUN - FALL),                              # settle high to the end
])
def test_blank_recovery(tau, settle_end, expected):
    assert blank_recovery(blank_table(time_axis(), tau, settle_end)) == \
        pytest.approx(expected, rel=0.005)


def test_blank_with_settle_low():
    t = time_axis()
    table = blank_table(t, 0.1e-3, FALL + 0.5e-3)
    table["v(xdut.settle)"] = pulse(t, 0.0, 0.5e-3)
    with pytest.raises(DataError, match="settle is low when blank falls at 0.0031 s"):
        blank_recovery(table)


# ------------------------------------------------------------------ main

def tau_of(index):
    return (0.1 + 0.05 * index) * 1e-3


def fall_of(index):
    # Before the entry of out for every third file, after it for the others
    return STEP_AT + (0.3e-3 if index % 3 == 0 else 1.2e-3 + 0.02e-3 * index)


def step_expected(index):
    if STEPS[index % len(STEPS)] == "cm100":
        return 0.0
    return max(entry(tau_of(index)), fall_of(index) - STEP_AT)


def write_runs(write_table, folder):
    t = time_axis()
    index = 0
    for range_name in RANGES:
        for step in STEPS:
            if step == "cm100":
                columns = step_table(t, response(t, 5e-3, tau_of(index)), pulse(t, 0.0, 0.5e-3))
            else:
                jump = -0.5 if step.startswith("neg") else 0.5
                columns = step_table(t, response(t, jump, tau_of(index)),
                                     pulse(t, RISE, fall_of(index)), railed(t, STEP_AT, RISE))
            write_table(folder / f"step_{step}_{range_name}.txt", columns)
            index += 1

    for index, range_name in enumerate(RANGES):
        columns = blank_table(t, tau_of(index), FALL + 0.45e-3)
        write_table(folder / f"blank_{range_name}.txt", columns)


def test_main(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path)
    result = run_module("step", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    steps = [f"recovery_{step}_{range_name}_ms" for range_name in RANGES for step in STEPS]
    assert list(printed) == steps + ["blank_recovery_high_ms", "blank_recovery_low_ms"]
    for index, name in enumerate(steps):
        assert printed[name] == pytest.approx(step_expected(index) * 1e3, rel=0.005)
    assert printed["recovery_pos10_high_ms"] == pytest.approx(0.1 * math.log(50), rel=0.005)
    assert printed["recovery_neg10_high_ms"] == pytest.approx(1.22, rel=0.005)
    assert printed["blank_recovery_high_ms"] == pytest.approx(0.45, rel=0.005)
    assert printed["blank_recovery_low_ms"] == pytest.approx(0.15 * math.log(30), rel=0.005)


@pytest.mark.parametrize("name", ["step_pos10_high.txt", "step_cm100_low.txt", "blank_low.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, name):
    write_runs(write_table, tmp_path)
    (tmp_path / name).unlink()
    result = run_module("step", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{name}: cannot read" in result.stderr


HEADER = " time v(out) v(xdut.out1) v(xdut.settle) v(vdd)"


@pytest.mark.parametrize("name, text, problem", [
    ("step_neg100_low.txt", "", "empty file"),
    ("step_neg100_low.txt", f"{HEADER}\n 0 1 1 0 1.8\n 1e-3 1 x 0 1.8\n", "non-numeric"),
    ("step_pos10_high.txt", " time v(out) v(xdut.out1) v(vdd)\n 0 1 1 1.8\n 1e-3 1 1 1.8\n",
     "missing column v(xdut.settle)"),
    ("step_pos10_low.txt", " time v(out) v(xdut.out1) v(xdut.settle)\n 0 1 1 0\n 1e-3 1 1 0\n",
     "missing column v(vdd)"),
    ("step_neg10_low.txt", f"{HEADER}\n 0 1 1 0 1.8\n 1e-3 1 1 0 1.8\n", "before 0.002 s"),
    ("step_pos100_high.txt", f"{HEADER}\n 0 1 1 0 1.8\n 6e-3 1 1 0.9 1.8\n",
     "between logic levels"),
    ("step_neg10_high.txt", f"{HEADER}\n 0 1.2 0.9 0 1.8\n 2e-3 1.2 0.9 0 1.8\n"
     " 2.1e-3 1.8 1.7 0 1.8\n 6e-3 1.8 1.7 0 1.8\n", "settle never rises"),
    ("blank_high.txt", f"{HEADER}\n 0 1 1 0 1.8\n 4e-3 1 1 0 1.8\n", "missing column v(blank)"),
    ("blank_low.txt", f"{HEADER} v(blank)\n 0 1 1 0 1.8 0\n 4e-3 1 1 0 1.8 0\n",
     "blank never rises"),
    ("blank_low.txt", f"{HEADER} v(blank)\n 0 1 1 0 1.8 0\n 2e-3 1 1 0 1.8 1.8\n"
     " 3e-3 1 1 0 1.8 0\n 6e-3 1 1 0 1.8 0\n", "settle is low when blank falls"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, name, text, problem):
    write_runs(write_table, tmp_path)
    (tmp_path / name).write_text(text)
    result = run_module("step", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr and problem in result.stderr
