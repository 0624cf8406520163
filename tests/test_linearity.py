# ------------------------------------------------------------------
# test_linearity.py   distortion and out1 shift on known sines
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.linearity import (RUN, SINE_START, harmonic_amplitudes, interval_mean,
                               out1_shift, thd_pct)

VREF = 0.9
OUT  = 1.2


def time_axis(run=RUN, step=5e-6):
    # Uneven steps, like a transient with a step limit
    rng = np.random.default_rng(7)
    steps = step * rng.uniform(0.3, 1.0, int(2 * run / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < run], run)


def tone(t, frequency, levels, phases=None):
    wave = np.zeros_like(t)
    for k, level in enumerate(levels, start=1):
        phase = 0.3 * k if phases is None else phases[k - 1]
        wave += level * np.sin(2 * np.pi * k * frequency * (t - SINE_START) + phase)
    return np.where(t >= SINE_START, wave, 0.0)


# ------------------------------------------------------------------ harmonics

@pytest.mark.parametrize("frequency", [200.0, 1e3])
def test_known_harmonics(frequency):
    t = time_axis()
    levels = [0.1, 2e-3, 1e-3, 0.5e-3, 0.2e-3]
    amplitudes = harmonic_amplitudes(t, OUT + tone(t, frequency, levels), frequency)
    assert amplitudes == pytest.approx(levels, rel=1e-3, abs=2e-6)
    expected = math.sqrt(sum(level ** 2 for level in levels[1:])) / levels[0] * 100
    assert expected == pytest.approx(2.3)
    assert thd_pct(amplitudes) == pytest.approx(expected, rel=1e-3)


def test_factor_of_two_in_harmonics():
    t = time_axis()
    one = thd_pct(harmonic_amplitudes(t, OUT + tone(t, 200.0, [0.1, 1e-3, 1e-3]), 200.0))
    two = thd_pct(harmonic_amplitudes(t, OUT + tone(t, 200.0, [0.1, 2e-3, 2e-3]), 200.0))
    assert one == pytest.approx(1.4142, rel=1e-3)
    assert two == pytest.approx(2 * one, rel=1e-3)


def test_fundamental_and_harmonic_swapped():
    t = time_axis()
    right = harmonic_amplitudes(t, OUT + tone(t, 200.0, [0.1, 2e-3]), 200.0)
    swapped = harmonic_amplitudes(t, OUT + tone(t, 200.0, [2e-3, 0.1]), 200.0)
    assert thd_pct(right) == pytest.approx(2.0, rel=1e-3)
    assert thd_pct(swapped) == pytest.approx(5000.0, rel=1e-3)


def test_sixth_harmonic_left_out():
    t = time_axis()
    levels = [0.1, 0, 0, 0, 0, 5e-3]
    assert thd_pct(harmonic_amplitudes(t, OUT + tone(t, 1e3, levels), 1e3)) < 1e-3


def test_slow_settling_is_not_distortion():
    t = time_axis()
    drift = 20e-3 * np.exp(-t / 15e-3)
    wave = OUT + drift + tone(t, 200.0, [0.1, 1e-3])
    assert thd_pct(harmonic_amplitudes(t, wave, 200.0)) == pytest.approx(1.0, abs=0.01)


def test_window_is_the_end_of_the_run():
    # Heavy distortion before the window does not count
    t = time_axis()
    early = np.where(t < 60e-3, tone(t, 200.0, [0, 0.05]), 0.0)
    wave = OUT + early + tone(t, 200.0, [0.1, 1e-3])
    assert thd_pct(harmonic_amplitudes(t, wave, 200.0)) == pytest.approx(1.0, abs=0.01)


def test_fundamental_under_floor():
    with pytest.raises(DataError, match="does not pass"):
        thd_pct([0.0, 1e-3])
    with pytest.raises(DataError, match="does not pass"):
        thd_pct([0.5e-3, 1e-6])


def test_run_shorter_than_window():
    t = np.linspace(0, 20e-3, 2001)
    with pytest.raises(DataError, match="outside the run"):
        harmonic_amplitudes(t, OUT + tone(t, 200.0, [0.1]), 200.0)


# ------------------------------------------------------------------ out1 shift

def shifted_out1(t, shift, tau=10e-3):
    rise = np.where(t >= SINE_START, 1 - np.exp(-(t - SINE_START) / tau), 0.0)
    return VREF + shift * rise + tone(t, 200.0, [0.05, 2e-3])


@pytest.mark.parametrize("shift", [-53e-3, 8e-3])
def test_known_shift(shift):
    t = time_axis()
    assert out1_shift(t, shifted_out1(t, shift), 200.0) == pytest.approx(shift, abs=0.05e-3)


def test_interval_mean_is_time_weighted():
    t = np.array([0.0, 0.1e-3, 1.0e-3, 1.5e-3, 1.9e-3, 2.0e-3, 3e-3])
    v = np.array([0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 5.0])
    assert interval_mean(t, v, 1.5e-3, 2.0e-3) == pytest.approx(1.0)


# ------------------------------------------------------------------ main

SHIFTS = {"high": -53e-3, "low": 6e-3}
SHIFTS_1KHZ = {"high": -16e-3, "low": 8e-3}
THD    = {("200hz", "high"): 2.0, ("1khz", "high"): 0.5, ("200hz", "low"): 1.5,
          ("1khz", "low"): 0.25}


def write_runs(write_table, folder, skip=None, prefix="linearity", scale=1.0):
    t = time_axis()
    for (name, range_name), percent in THD.items():
        if (name, range_name) == skip:
            continue
        frequency = 200.0 if name == "200hz" else 1e3
        out = OUT + tone(t, frequency, [0.1 * scale, percent * 1e-3 * scale ** 2])
        shift = SHIFTS[range_name] if name == "200hz" else SHIFTS_1KHZ[range_name]
        out1 = shifted_out1(t, shift * scale)
        write_table(folder / f"{prefix}_{name}_{range_name}.txt",
                    {"time": t, "v(out)": out, "v(xdut.out1)": out1})


def test_main(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path)
    result = run_module("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == [
        "thd_200hz_high_pct", "thd_200hz_low_pct", "thd_1khz_high_pct", "thd_1khz_low_pct",
        "out1_shift_high_mv", "out1_shift_low_mv",
        "out1_shift_abs_high_mv", "out1_shift_abs_low_mv",
        "hd2_200hz_high_pct", "hd3_200hz_high_pct", "hd2_200hz_low_pct", "hd3_200hz_low_pct",
        "hd2_1khz_high_pct", "hd3_1khz_high_pct", "hd2_1khz_low_pct", "hd3_1khz_low_pct",
        "out1_shift_1khz_high_mv", "out1_shift_1khz_low_mv",
        "out1_shift_abs_1khz_high_mv", "out1_shift_abs_1khz_low_mv"]
    for (name, range_name), percent in THD.items():
        assert printed[f"thd_{name}_{range_name}_pct"] == pytest.approx(percent, rel=1e-3)
        assert printed[f"hd2_{name}_{range_name}_pct"] == pytest.approx(percent, rel=1e-3)
        assert printed[f"hd3_{name}_{range_name}_pct"] < percent * 1e-3
    assert printed["out1_shift_high_mv"] == pytest.approx(-53.0, abs=0.05)
    assert printed["out1_shift_low_mv"] == pytest.approx(6.0, abs=0.05)
    assert printed["out1_shift_abs_high_mv"] == pytest.approx(53.0, abs=0.05)
    assert printed["out1_shift_abs_low_mv"] == pytest.approx(6.0, abs=0.05)
    assert printed["out1_shift_1khz_high_mv"] == pytest.approx(-16.0, abs=0.05)
    assert printed["out1_shift_1khz_low_mv"] == pytest.approx(8.0, abs=0.05)
    assert printed["out1_shift_abs_1khz_high_mv"] == pytest.approx(16.0, abs=0.05)


def test_main_missing_file(tmp_path, write_table, run_module):
    write_runs(write_table, tmp_path, skip=("1khz", "low"))
    result = run_module("linearity", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "linearity_1khz_low.txt: cannot read" in result.stderr


@pytest.mark.parametrize("text, problem", [
    ("", "empty file"),
    (" time v(out) v(xdut.out1)\n 0 1.2 0.9\n 1e-6 1.2\n", "line 3 has 2 fields"),
    (" time v(out) v(xdut.out1)\n 0 1.2 0.9\n 1e-6 x 0.9\n", "non-numeric"),
    (" time v(out)\n 0 1.2\n 0.12 1.2\n", "missing column v(xdut.out1)"),
    (" time v(out) v(xdut.out1)\n 0 1.2 0.9\n 0.05 1.2 0.9\n", "short of 0.12 s"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, text, problem):
    write_runs(write_table, tmp_path)
    (tmp_path / "linearity_200hz_low.txt").write_text(text)
    result = run_module("linearity", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "linearity_200hz_low.txt" in result.stderr and problem in result.stderr


def test_main_dead_output(tmp_path, write_table, run_module):
    write_runs(write_table, tmp_path)
    t = time_axis()
    write_table(tmp_path / "linearity_1khz_high.txt",
                {"time": t, "v(out)": OUT + 0 * t, "v(xdut.out1)": VREF + 0 * t})
    result = run_module("linearity", tmp_path)
    assert result.returncode == 2
    assert "linearity_1khz_high.txt: fundamental of" in result.stderr


# ------------------------------------------------------------------ 3 mV runs

def test_main_large(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path, prefix="linearity_large", scale=3.0)
    result = run_module("linearity", tmp_path, "large")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == [
        "thd_200hz_high_3mv_pct", "thd_200hz_low_3mv_pct", "thd_1khz_high_3mv_pct",
        "thd_1khz_low_3mv_pct", "out1_shift_200hz_high_3mv_mv", "out1_shift_200hz_low_3mv_mv",
        "out1_shift_1khz_high_3mv_mv", "out1_shift_1khz_low_3mv_mv"]

    # the second harmonic grows with the square of the drive, so THD triples
    for (name, range_name), percent in THD.items():
        assert printed[f"thd_{name}_{range_name}_3mv_pct"] == pytest.approx(3 * percent, rel=1e-3)
    assert printed["out1_shift_200hz_high_3mv_mv"] == pytest.approx(-159.0, abs=0.1)
    assert printed["out1_shift_1khz_low_3mv_mv"] == pytest.approx(24.0, abs=0.1)


def test_main_large_reads_its_own_files(tmp_path, write_table, run_module):
    write_runs(write_table, tmp_path)
    result = run_module("linearity", tmp_path, "large")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "linearity_large_200hz_high.txt: cannot read" in result.stderr


def test_main_unknown_argument(tmp_path, write_table, run_module):
    write_runs(write_table, tmp_path)
    result = run_module("linearity", tmp_path, "huge")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "unknown arguments huge" in result.stderr
