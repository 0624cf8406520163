# ------------------------------------------------------------------
# test_rangechange.py   settling after range edges
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.rangechange import edge_settle

VREF = 0.9
STEP = 0.1


def trace(tau_fall, tau_rise, shift_low=0.30, shift_high=0.35):
    t = np.linspace(0, 14e-3, 14001)
    out = np.full_like(t, VREF + shift_high)
    fall = (t >= 2e-3) & (t < 8e-3)
    rise = t >= 8e-3
    out[fall] = VREF + shift_low + STEP * np.exp(-(t[fall] - 2e-3) / tau_fall)
    out[rise] = VREF + shift_high - STEP * np.exp(-(t[rise] - 8e-3) / tau_rise)
    return t, out, VREF + 0 * t


def test_known_settling_both_edges():
    t, out, out1 = trace(0.3e-3, 0.6e-3)
    fall = edge_settle(t, out, out1, 2e-3, 8e-3, VREF, 0.30)
    rise = edge_settle(t, out, out1, 8e-3, 14e-3, VREF, 0.35)
    assert fall == pytest.approx(0.3e-3 * math.log(STEP / 10e-3), rel=0.02)
    assert rise == pytest.approx(0.6e-3 * math.log(STEP / 10e-3), rel=0.02)


def test_edges_in_other_order():
    t, out, out1 = trace(0.6e-3, 0.3e-3)
    fall = edge_settle(t, out, out1, 2e-3, 8e-3, VREF, 0.30)
    rise = edge_settle(t, out, out1, 8e-3, 14e-3, VREF, 0.35)
    assert fall > 1.9 * rise


def test_wrong_level_reads_window_length():
    t, out, out1 = trace(0.3e-3, 0.3e-3)
    assert edge_settle(t, out, out1, 2e-3, 8e-3, VREF, 0.35 + 0.1) == pytest.approx(6e-3, abs=2e-6)


def test_empty_window():
    t, out, out1 = trace(0.3e-3, 0.3e-3)
    with pytest.raises(DataError):
        edge_settle(t, out, out1, 20e-3, 30e-3, VREF, 0.30)


def test_main_missing_file(tmp_path, run_module):
    (tmp_path / "range_targets.txt").write_text("vref = 0.9\nshift_high = 0.35\nshift_low = 0.3\n")
    result = run_module("rangechange", tmp_path)
    assert result.returncode != 0
    assert "range.txt" in result.stderr
