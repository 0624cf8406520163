# ------------------------------------------------------------------
# test_loop.py   two-injection loop gain and phase margin
# ------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from petalyn.data import DataError
from petalyn.loop import crossover_hz, current_ratio, loop_gain, phase_margin, voltage_ratio

SWEEP = np.logspace(-1, 8, 181)            # 0.1 Hz to 100 MHz, 20 points a decade


# ------------------------------------------------------------------ test network
#
# The driver is an ideal gain -A(s) acting on v(b), behind Zo, into node a.
# The break sits between a and b, and b is loaded by Zin to ground, so the
# true loop gain is T = A Zin / (Zin + Zo).
#
# Voltage injection, v(b) - v(a) = v_inj:
#   v(a) = -A v(b) - Zo v(b) / Zin, so Tv = -v(a)/v(b) = A + Zo/Zin.
#   With v_inj = 1, v(b) = 1 / (1 + A + Zo/Zin) and v(a) = v(b) - 1.
#
# Current injection, a and b joined at v:
#   i_ab = (-A v - v) / Zo and i_ab + i_inj = v / Zin,
#   so Ti = -i_ab / (i_ab + i_inj) = (1 + A) Zin / Zo.
#   With i_inj = 1, v = 1 / (1/Zin + (1 + A)/Zo) and i_ab = -(1 + A) v / Zo.
#
# Check: Tv Ti - 1 = A (A r + r + 1) and Tv + Ti + 2 = (A r + r + 1)(1 + 1/r)
# with r = Zin/Zo, so (Tv Ti - 1)/(Tv + Ti + 2) = A r / (1 + r) = T.

def network(f, a0=1e4, poles=(100.0, 2e6), r_out=50e3, c_out=0.0, r_in=1e6, c_in=2e-12):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = a0 / np.prod([1 + s / (2 * np.pi * pole) for pole in poles], axis=0)
    z_out = r_out / (1 + s * r_out * c_out)
    z_in = r_in / (1 + s * r_in * c_in)
    return gain, z_out, z_in


def injections(f, **parts):
    gain, z_out, z_in = network(f, **parts)
    vb = 1 / (1 + gain + z_out / z_in)
    va = vb - 1
    junction = 1 / (1 / z_in + (1 + gain) / z_out)
    iab = -(1 + gain) * junction / z_out
    iinj = np.ones_like(iab)
    return va, vb, iab, iinj


def true_loop(f, **parts):
    gain, z_out, z_in = network(f, **parts)
    return gain * z_in / (z_in + z_out)


def exact_margin(**parts):
    magnitude = lambda log_f: np.log(abs(true_loop(10 ** log_f, **parts)))
    f_cross = 10 ** brentq(magnitude, -1, 8)
    phase = np.degrees(np.angle(true_loop(f_cross, **parts)))
    return f_cross, 180 + phase


# ------------------------------------------------------------------ method

def test_recovers_true_loop_gain():
    va, vb, iab, iinj = injections(SWEEP)
    t = loop_gain(voltage_ratio(va, vb), current_ratio(iab, iinj))
    np.testing.assert_allclose(t, true_loop(SWEEP), rtol=1e-9)


def test_voltage_injection_alone_is_wrong():
    # Zo/Zin is not small here, so Tv alone is off by more than 3 dB
    va, vb, _, _ = injections(SWEEP, r_out=1e6)
    tv = voltage_ratio(va, vb)
    assert np.max(np.abs(tv / true_loop(SWEEP, r_out=1e6))) > 1.4


def test_formulas_match_network():
    gain, z_out, z_in = network(SWEEP)
    va, vb, iab, iinj = injections(SWEEP)
    np.testing.assert_allclose(voltage_ratio(va, vb), gain + z_out / z_in, rtol=1e-9)
    np.testing.assert_allclose(current_ratio(iab, iinj), (1 + gain) * z_in / z_out, rtol=1e-9)


def test_phase_margin_on_network():
    va, vb, iab, iinj = injections(SWEEP)
    t = loop_gain(voltage_ratio(va, vb), current_ratio(iab, iinj))
    f_cross, margin = exact_margin()
    assert crossover_hz(SWEEP, t) == pytest.approx(f_cross, rel=0.01)
    assert phase_margin(SWEEP, t) == pytest.approx(margin, abs=0.5)
    assert 20 < margin < 80


def test_swapped_voltages_are_wrong():
    va, vb, iab, iinj = injections(SWEEP)
    swapped = loop_gain(voltage_ratio(vb, va), current_ratio(iab, iinj))
    with pytest.raises(DataError, match="starts at or below 1"):
        phase_margin(SWEEP, swapped)


def test_swapped_currents_are_wrong():
    va, vb, iab, iinj = injections(SWEEP)
    swapped = loop_gain(voltage_ratio(va, vb), current_ratio(iinj, iab))
    assert np.max(np.abs(swapped / true_loop(SWEEP) - 1)) > 0.5


# ------------------------------------------------------------------ margin on plain loops

def test_single_pole_near_90():
    t = 1e3 / (1 + 1j * SWEEP / 10.0)
    f_cross = 10.0 * np.sqrt(1e6 - 1)
    assert crossover_hz(SWEEP, t) == pytest.approx(f_cross, rel=0.01)
    assert phase_margin(SWEEP, t) == pytest.approx(180 - np.degrees(np.arctan(f_cross / 10)),
                                                   abs=0.2)


def test_two_poles():
    t = 1e3 / ((1 + 1j * SWEEP / 10.0) * (1 + 1j * SWEEP / 1e4))
    f_cross = brentq(lambda f: abs(1e3 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e4))) - 1, 1e2, 1e6)
    expected = 180 - np.degrees(np.arctan(f_cross / 10) + np.arctan(f_cross / 1e4))
    assert phase_margin(SWEEP, t) == pytest.approx(expected, abs=0.5)
    assert 40 < expected < 60


def test_equal_poles_far_below_crossover():
    t = 1e6 / (1 + 1j * SWEEP / 10.0) ** 2
    assert phase_margin(SWEEP, t) == pytest.approx(0.0, abs=2.0)


def test_never_crosses():
    with pytest.raises(DataError, match="never falls"):
        phase_margin(SWEEP, 1e9 / (1 + 1j * SWEEP / 10.0))


def test_starts_below_one():
    with pytest.raises(DataError, match="starts at or below 1"):
        phase_margin(SWEEP, 0.5 / (1 + 1j * SWEEP / 10.0))


# ------------------------------------------------------------------ main

def write_loop(write_table, path, **parts):
    va, vb, iab, iinj = injections(SWEEP, **parts)
    write_table(path, {"frequency": SWEEP, "va_v": va, "vb_v": vb,
                       "iab_i": iab, "iinj_i": iinj})


LOOPS = {
    "high":        dict(),
    "low":         dict(a0=3e3, poles=(30.0, 5e5)),
    "antialias":   dict(a0=300.0, poles=(1e3, 3e6), r_out=1e4),
    "settle_high": dict(a0=1e4, poles=(100.0, 3e5)),
}


def test_main(tmp_path, write_table, run_module, figures):
    for name, parts in LOOPS.items():
        write_loop(write_table, tmp_path / f"loop_{name}.txt", **parts)
    result = run_module("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    names = ["high", "low", "antialias", "settle_high"]
    assert list(printed) == [f"pm_{name}_deg" for name in names] + \
        [f"crossover_{name}_khz" for name in names] + [f"start_gain_{name}" for name in names]
    for name, parts in LOOPS.items():
        f_cross, margin = exact_margin(**parts)
        assert printed[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.5)
        assert printed[f"crossover_{name}_khz"] == pytest.approx(f_cross / 1e3, rel=0.01)
        assert printed[f"start_gain_{name}"] == pytest.approx(abs(true_loop(SWEEP[:1], **parts)[0]),
                                                              rel=1e-3)
    # the low loop starts at 3e3, the high one at 1e4; a swap would show
    assert printed["start_gain_low"] == pytest.approx(3e3, rel=0.1)
    assert printed["start_gain_high"] == pytest.approx(1e4, rel=0.1)


def test_main_missing_file(tmp_path, write_table, run_module):
    for name in ("high", "low"):
        write_loop(write_table, tmp_path / f"loop_{name}.txt")
    result = run_module("loop", tmp_path)
    assert result.returncode != 0
    assert "loop_antialias.txt" in result.stderr


def test_main_missing_column(tmp_path, write_table, run_module):
    for name in LOOPS:
        write_loop(write_table, tmp_path / f"loop_{name}.txt")
    va, vb, iab, _ = injections(SWEEP)
    write_table(tmp_path / "loop_low.txt",
                {"frequency": SWEEP, "va_v": va, "vb_v": vb, "iab_i": iab})
    result = run_module("loop", tmp_path)
    assert result.returncode == 2
    assert "loop_low.txt: missing column iinj_i" in result.stderr
