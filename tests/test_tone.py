# ------------------------------------------------------------------
# test_tone.py   settle pulses and out1 swing on known traces
# ------------------------------------------------------------------

import numpy as np
import pytest

from petalyn.data import DataError
from petalyn.tone import peak_swing, settle_pulses

VREF = 0.9
VDD  = 1.8
RUN  = 102e-3


def time_axis(stop=RUN):
    return np.arange(0, stop + 1e-9, 10e-6)


def pulse(t, rise, fall, high=VDD, edge=20e-6):
    up = np.clip((t - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - t) / edge + 0.5, 0, 1)
    return high * np.minimum(up, down)


def settle(t, *pulses):
    return np.max([pulse(t, 0.05e-3, 0.6e-3)] + [pulse(t, *p) for p in pulses], axis=0)


def tone(t, skew, amplitude=0.2, rest=VREF):
    # Peaks of amplitude + skew and skew - amplitude
    wave = np.sin(2 * np.pi * 200 * (t - 2e-3))
    return np.where(t < 2e-3, rest, rest + amplitude * wave + skew * wave ** 2)


# ------------------------------------------------------------------ pulses

@pytest.mark.parametrize("pulses, count", [
    ((), 0),
    (((20e-3, 21e-3), (50e-3, 50.2e-3), (90e-3, 95e-3)), 3),
    (((1.0e-3, 1.4e-3),), 0),
    (((1.6e-3, 1.8e-3),), 1),
    (((60e-3, 61e-3, 1.2),), 1),
    (((60e-3, 61e-3, 0.6),), 0),
])
def test_pulse_count(pulses, count):
    t = time_axis()
    assert settle_pulses(t, settle(t, *pulses), VDD / 2) == count


def test_expected_pulse_too_long():
    t = time_axis()
    assert settle_pulses(t, pulse(t, 0.05e-3, 1.7e-3), VDD / 2) == 1
    assert settle_pulses(t, pulse(t, 0.05e-3, 1.4e-3), VDD / 2) == 0


def test_high_at_the_start_outside_a_window():
    t = time_axis()
    assert settle_pulses(t, pulse(t, -1e-3, 0.3e-3), VDD / 2, ((1e-3, 2e-3),)) == 1


@pytest.mark.parametrize("rise", [-1e-3, 0.5e-3])
def test_early_pulse_through_a_window_counts_once(rise):
    t = time_axis()
    assert settle_pulses(t, pulse(t, rise, 3e-3), VDD / 2, ((1e-3, 2e-3),)) == 1


def test_bad_windows():
    t = time_axis(10e-3)
    with pytest.raises(DataError, match="not inside the run"):
        settle_pulses(t, 0 * t, VDD / 2, ((5e-3, 12e-3),))
    with pytest.raises(DataError, match="fewer than two"):
        settle_pulses(t[:1], 0 * t[:1], VDD / 2)


# ------------------------------------------------------------------ swing

@pytest.mark.parametrize("skew", [0.05, -0.05])
def test_peak_swing_either_sign(skew):
    t = time_axis()
    out1 = tone(t, skew)
    out1[t < 1e-3] = 0.2
    assert peak_swing(t, out1) == pytest.approx(0.25, abs=1e-4)
    assert peak_swing(t, out1 - 0.1 * (t >= 1.5e-3)) == pytest.approx(0.25, abs=1e-4)


def test_swing_before_the_tone():
    with pytest.raises(DataError, match="before the tone"):
        peak_swing(time_axis(1.9e-3), VREF + 0 * time_axis(1.9e-3), rest=(1e-3, 1.5e-3))


# ------------------------------------------------------------------ main

def write_runs(write_table, folder, stop=RUN):
    t = time_axis(stop)
    runs = {"high": (settle(t, (30e-3, 31e-3)), tone(t, 0.02)),
            "low":  (settle(t, (40e-3, 41e-3), (70e-3, 71e-3, 1.2), (80e-3, 81e-3, 0.6)),
                     tone(t, -0.03, 0.32, 1.0))}
    for range_name, (pulses, out1) in runs.items():
        write_table(folder / f"tone_{range_name}.txt",
                    {"time": t, "v(xdut.out1)": out1, "v(xdut.settle)": pulses,
                     "v(vdd)": VDD + 0 * t})


def test_main(tmp_path, write_table, run_module, figures):
    write_runs(write_table, tmp_path)
    result = run_module("tone", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["tone_pulses_high", "tone_swing_high_v",
                             "tone_pulses_low", "tone_swing_low_v"]
    assert printed == pytest.approx({"tone_pulses_high": 1, "tone_swing_high_v": 0.22,
                                     "tone_pulses_low":  2, "tone_swing_low_v":  0.35}, abs=1e-4)


@pytest.mark.parametrize("name, text, problem", [
    ("tone_low.txt", None, "cannot read"),
    ("tone_high.txt", "", "empty file"),
    ("tone_low.txt", " time v(xdut.out1) v(xdut.settle) v(vdd)\n 0 0.9 0 1.8\n 1e-3 0.9 0 -\n",
     "non-numeric"),
    ("tone_high.txt", " time v(xdut.out1) v(xdut.settle)\n 0 0.9 0\n 0.2 0.9 0\n",
     "missing column v(vdd)"),
])
def test_main_bad_file(tmp_path, write_table, run_damaged, name, text, problem):
    write_runs(write_table, tmp_path)
    result = run_damaged("tone", tmp_path, name, text)
    assert name in result.stderr and problem in result.stderr


def test_main_short_run(tmp_path, write_table, run_module):
    write_runs(write_table, tmp_path, stop=60e-3)
    result = run_module("tone", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "tone_high.txt: run ends at 0.06 s, before 0.102 s" in result.stderr
