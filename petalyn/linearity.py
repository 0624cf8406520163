# ------------------------------------------------------------------
# linearity.py   harmonic distortion and out1 shift under a sine
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.enable import OUT1

TONES      = {"200hz": 200.0, "1khz": 1e3}
RANGES     = ("high", "low")
SINE_START = 2e-3
REST       = (1.5e-3, 2e-3)
RUN        = 120e-3
WINDOW     = 50e-3
HARMONICS  = 5
POINTS     = 20            # a period of the highest harmonic
FLOOR      = 1e-3          # least fundamental at out, V


# ------------------------------------------------------------------ windows

def uniform(t, v, start, stop, count):
    t = np.asarray(t, dtype=float)
    if start < t[0] or stop > t[-1] or not start < stop:
        raise DataError(f"window {start:g} to {stop:g} s is outside the run "
                        f"({t[0]:g} to {t[-1]:g} s)")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, t, np.asarray(v, dtype=float))


def interval_mean(t, v, start, stop, count=1000):
    return float(np.mean(uniform(t, v, start, stop, count)[1]))


def last_periods(t, frequency, length=WINDOW):
    periods = math.floor(length * frequency + 1e-9)
    if periods < 1:
        raise DataError(f"{length:g} s holds no whole period of {frequency:g} Hz")
    stop = float(t[-1])
    return stop - periods / frequency, stop, periods


# ------------------------------------------------------------------ harmonics

def harmonic_phasors(t, v, frequency, count=HARMONICS, length=WINDOW):
    """Harmonic k of v as P_k, with v_k(t) = Im(P_k exp(j k w t))."""
    start, stop, periods = last_periods(t, frequency, length)
    grid, values = uniform(t, v, start, stop, periods * count * POINTS)

    # Offset and slope take up what is left of the slow settling
    phase = 2 * np.pi * frequency * grid
    columns = [np.ones_like(grid), (grid - start) / (stop - start)]
    for k in range(1, count + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    return solution[3::2] + 1j * solution[2::2]


def harmonic_amplitudes(t, v, frequency, count=HARMONICS, length=WINDOW):
    return np.abs(harmonic_phasors(t, v, frequency, count, length))


def thd_pct(amplitudes, floor=FLOOR):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not amplitudes[0] > floor:
        raise DataError(f"fundamental of {amplitudes[0]:.3g} V is under {floor:g} V, "
                        "the tone does not pass")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0] * 100)


def out1_shift(t, out1, frequency, length=WINDOW):
    start, stop, _ = last_periods(t, frequency, length)
    return interval_mean(t, out1, start, stop) - interval_mean(t, out1, *REST)


# ------------------------------------------------------------------ main

def read_run(path):
    table = read_columns(path, ["time", "v(out)", OUT1])
    if table["time"][-1] < RUN * (1 - 1e-6):
        raise DataError(f"{path}: run ends at {table['time'][-1]:g} s, "
                        f"short of {RUN:g} s")
    return table


def measure(folder, prefix):
    thd, shift, harmonics = {}, {}, {}
    for tone, frequency in TONES.items():
        for range_name in RANGES:
            path = os.path.join(folder, f"{prefix}_{tone}_{range_name}.txt")
            table = read_run(path)
            try:
                amplitudes = harmonic_amplitudes(table["time"], table["v(out)"], frequency)
                thd[tone, range_name] = thd_pct(amplitudes)
                for order in (2, 3):
                    harmonics[order, tone, range_name] = amplitudes[order - 1] / amplitudes[0] * 100
                shift[tone, range_name] = out1_shift(table["time"], table[OUT1], frequency)
            except DataError as error:
                raise DataError(f"{path}: {error}") from None
    return thd, harmonics, shift


def main():
    folder = signoff_dir()

    # 3 mV peak runs, printed for the datasheet only
    if sys.argv[1:] == ["large"]:
        thd, _, shift = measure(folder, "linearity_large")
        figures = {f"thd_{tone}_{range_name}_3mv_pct": value
                   for (tone, range_name), value in thd.items()}
        figures.update({f"out1_shift_{tone}_{range_name}_3mv_mv": value * 1e3
                        for (tone, range_name), value in shift.items()})
        print_figures(figures)
        return
    if sys.argv[1:]:
        raise DataError(f"unknown arguments {' '.join(sys.argv[1:])}; expected none or 'large'")

    thd, harmonics, shift = measure(folder, "linearity")

    # The 200 Hz shift keeps the names of its rows
    figures = {f"thd_{tone}_{range_name}_pct": value for (tone, range_name), value in thd.items()}
    for range_name in RANGES:
        figures[f"out1_shift_{range_name}_mv"] = shift["200hz", range_name] * 1e3
    for range_name in RANGES:
        figures[f"out1_shift_abs_{range_name}_mv"] = abs(shift["200hz", range_name]) * 1e3
    for (order, tone, range_name), value in harmonics.items():
        figures[f"hd{order}_{tone}_{range_name}_pct"] = value
    for range_name in RANGES:
        figures[f"out1_shift_1khz_{range_name}_mv"] = shift["1khz", range_name] * 1e3
    for range_name in RANGES:
        figures[f"out1_shift_abs_1khz_{range_name}_mv"] = abs(shift["1khz", range_name]) * 1e3
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
