# ------------------------------------------------------------------
# test_step.py   out1 recovery on known step responses
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.step import STEP_AT, recovery_time

VREF = 0.9
RUN  = 50e-3


def time_axis():
    return np.unique(np.concatenate((np.linspace(0, STEP_AT, 201),
                                     np.linspace(STEP_AT, RUN, 4801))))


def response(t, jump, tau):
    after = t > STEP_AT
    decay = np.exp(-np.where(after, t - STEP_AT, 0.0) / tau)
    return VREF + np.where(after, jump * decay, 0.0)


# ------------------------------------------------------------------ recovery

@pytest.mark.parametrize("jump", [0.5, -0.5])
def test_known_recovery(jump):
    t = time_axis()
    expected = 3e-3 * math.log(0.5 / 10e-3)
    assert recovery_time(t, response(t, jump, 3e-3)) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("tau_pos, tau_neg", [(1e-3, 6e-3), (6e-3, 1e-3)])
def test_unequal_signs_either_order(tau_pos, tau_neg):
    t = time_axis()
    assert recovery_time(t, response(t, 0.5, tau_pos)) == \
        pytest.approx(tau_pos * math.log(50), rel=0.01)
    assert recovery_time(t, response(t, -0.5, tau_neg)) == \
        pytest.approx(tau_neg * math.log(50), rel=0.01)


def test_rest_level_is_before_the_step():
    # A 0.2 V offset before the step is the level to return to
    t = time_axis()
    out1 = response(t, -0.5, 2e-3) + 0.2
    assert recovery_time(t, out1) == pytest.approx(2e-3 * math.log(50), rel=0.01)
    assert recovery_time(t, out1 - 0.2 * (t >= STEP_AT)) == pytest.approx(RUN - STEP_AT)


def test_never_recovers():
    t = time_axis()
    assert recovery_time(t, response(t, -0.9, 1.0)) == pytest.approx(RUN - STEP_AT)


def test_never_leaves():
    t = time_axis()
    assert recovery_time(t, response(t, 5e-3, 1e-3)) == 0.0


def test_run_ends_before_step():
    t = np.linspace(0, 1.9e-3, 100)
    with pytest.raises(DataError, match="before the step"):
        recovery_time(t, VREF + 0 * t)


# ------------------------------------------------------------------ main

def write_runs(write_table, folder, tau_pos=1e-3, tau_neg=6e-3):
    t = time_axis()
    write_table(folder / "step_pos.txt", {"time": t, "v(xdut.out1)": response(t, 0.8, tau_pos)})
    write_table(folder / "step_neg.txt", {"time": t, "v(xdut.out1)": response(t, -0.8, tau_neg)})


def test_main(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path)
    result = run_module("step", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["recovery_pos_ms", "recovery_neg_ms"]
    assert printed["recovery_pos_ms"] == pytest.approx(1.0 * math.log(80), rel=0.01)
    assert printed["recovery_neg_ms"] == pytest.approx(6.0 * math.log(80), rel=0.01)


@pytest.mark.parametrize("name", ["step_pos.txt", "step_neg.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, name):
    write_runs(write_table, tmp_path)
    (tmp_path / name).unlink()
    result = run_module("step", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{name}: cannot read" in result.stderr


@pytest.mark.parametrize("text, problem", [
    ("", "empty file"),
    (" time v(xdut.out1)\n 0 0.9\n 1e-3 abc\n", "non-numeric"),
    (" time v(out)\n 0 0.9\n 1e-3 0.9\n", "missing column v(xdut.out1)"),
    (" time v(xdut.out1)\n 0 0.9\n 1e-3 0.9\n", "before the step"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, text, problem):
    write_runs(write_table, tmp_path)
    (tmp_path / "step_neg.txt").write_text(text)
    result = run_module("step", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "step_neg.txt" in result.stderr and problem in result.stderr
