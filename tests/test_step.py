# ------------------------------------------------------------------
# test_step.py   output recovery on known step and blank responses
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.step import RANGES, STEP_AT, STEPS, blank_fall, recovery_time

LEVEL = 1.25
VDD   = 1.8
RUN   = 6.1e-3
FALL  = 3.1e-3


def time_axis():
    return np.unique(np.concatenate((np.linspace(0, STEP_AT, 201),
                                     np.linspace(STEP_AT, RUN, 4101))))


def response(t, jump, tau, start=STEP_AT):
    after = t > start
    return LEVEL + np.where(after, jump * np.exp(-np.where(after, t - start, 0.0) / tau), 0.0)


def blank_pulse(t, high=VDD, edge=2e-6):
    rise = np.clip((t - 1.9e-3) / edge + 0.5, 0, 1)
    fall = np.clip((FALL - t) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


# ------------------------------------------------------------------ recovery

@pytest.mark.parametrize("tau_pos, tau_neg", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_known_recovery_either_sign(tau_pos, tau_neg):
    t = time_axis()
    assert recovery_time(t, response(t, 0.5, tau_pos), STEP_AT) == \
        pytest.approx(tau_pos * math.log(50), rel=0.01)
    assert recovery_time(t, response(t, -0.5, tau_neg), STEP_AT) == \
        pytest.approx(tau_neg * math.log(50), rel=0.01)


def test_rest_level_is_before_the_start():
    # The level before 1.9 ms is the target, not the level at the end
    t = time_axis()
    out = response(t, -0.5, 0.4e-3) + 0.2 * (t < 1.95e-3)
    assert recovery_time(t, out, STEP_AT) == pytest.approx(RUN - STEP_AT)
    assert recovery_time(t, out + 0.2 * (t >= 1.95e-3), STEP_AT) == \
        pytest.approx(0.4e-3 * math.log(50), rel=0.01)


def test_never_leaves_the_band():
    assert recovery_time(time_axis(), response(time_axis(), 5e-3, 0.3e-3), STEP_AT) == 0.0


@pytest.mark.parametrize("start, problem", [(7e-3, "before 0.007 s"),
                                            (1.8e-3, "rest window ends")])
def test_bad_start(start, problem):
    t = time_axis()
    with pytest.raises(DataError, match=problem):
        recovery_time(t, response(t, 0.5, 0.3e-3), start)


# ------------------------------------------------------------------ blank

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


# ------------------------------------------------------------------ main

def tau_of(index):
    return (0.1 + 0.05 * index) * 1e-3


def write_runs(write_table, folder):
    t = time_axis()
    index = 0
    for range_name in RANGES:
        for step in STEPS:
            jump = -0.5 if step.startswith("neg") else 0.5
            write_table(folder / f"step_{step}_{range_name}.txt",
                        {"time": t, "v(out)": response(t, jump, tau_of(index)),
                         "v(xdut.out1)": 0.9 + 0 * t, "v(xdut.settle)": 0 * t})
            index += 1

    # Railed from the artefact, then a decay from the fall of blank
    for index, range_name in enumerate(RANGES):
        out = np.where(t > STEP_AT, LEVEL + 0.5, LEVEL)
        out = np.where(t > FALL, response(t, 0.3, tau_of(index), FALL), out)
        write_table(folder / f"blank_{range_name}.txt",
                    {"time": t, "v(out)": out, "v(xdut.out1)": 0.9 + 0 * t,
                     "v(xdut.settle)": 0 * t, "v(blank)": blank_pulse(t)})


def test_main(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path)
    result = run_module("step", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    steps = [f"recovery_{step}_{range_name}_ms" for range_name in RANGES for step in STEPS]
    assert list(printed) == steps + ["blank_recovery_high_ms", "blank_recovery_low_ms"]
    for index, name in enumerate(steps):
        assert printed[name] == pytest.approx(tau_of(index) * 1e3 * math.log(50), rel=0.01)
    assert printed["blank_recovery_high_ms"] == pytest.approx(0.1 * math.log(30), rel=0.01)
    assert printed["blank_recovery_low_ms"] == pytest.approx(0.15 * math.log(30), rel=0.01)


@pytest.mark.parametrize("name", ["step_pos10_high.txt", "step_cm100_low.txt", "blank_low.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, name):
    write_runs(write_table, tmp_path)
    (tmp_path / name).unlink()
    result = run_module("step", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{name}: cannot read" in result.stderr


@pytest.mark.parametrize("name, text, problem", [
    ("step_neg100_low.txt", "", "empty file"),
    ("step_neg100_low.txt", " time v(out) v(xdut.out1) v(xdut.settle)\n 0 1 1 0\n 1e-3 1 x 0\n",
     "non-numeric"),
    ("step_pos10_high.txt", " time v(out) v(xdut.out1)\n 0 1 1\n 1e-3 1 1\n",
     "missing column v(xdut.settle)"),
    ("step_neg10_low.txt", " time v(out) v(xdut.out1) v(xdut.settle)\n 0 1 1 0\n 1e-3 1 1 0\n",
     "before 0.002 s"),
    ("blank_high.txt", " time v(out) v(xdut.out1) v(xdut.settle)\n 0 1 1 0\n 4e-3 1 1 0\n",
     "missing column v(blank)"),
    ("blank_low.txt", " time v(out) v(xdut.out1) v(xdut.settle) v(blank)\n"
     " 0 1 1 0 0\n 4e-3 1 1 0 0\n", "blank never rises"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, name, text, problem):
    write_runs(write_table, tmp_path)
    (tmp_path / name).write_text(text)
    result = run_module("step", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr and problem in result.stderr
