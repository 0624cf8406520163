# ------------------------------------------------------------------
# loop.py   loop gain, crossover and phase margin
# ------------------------------------------------------------------

import glob
import os
import re

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir

LOOPS   = ("high", "low", "antialias")
COLUMNS = ("frequency", "va_v", "vb_v", "iab_i", "iinj_i")


# ------------------------------------------------------------------ two-injection loop gain

# R. D. Middlebrook, "Measurement of loop gain in feedback systems",
# Int. J. Electronics 38 (1975).  The voltage and current ratios combine
# into the true loop gain whatever the impedances on either side of the break.

def voltage_ratio(va, vb):
    return -np.asarray(va) / np.asarray(vb)


def current_ratio(iab, iinj):
    iab = np.asarray(iab)
    return -iab / (iab + np.asarray(iinj))


def loop_gain(tv, ti):
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


# ------------------------------------------------------------------ crossover and margin

def _crossover_index(f, t):
    magnitude = np.abs(np.asarray(t))
    if magnitude[0] <= 1:
        raise DataError(f"loop gain starts at or below 1 ({magnitude[0]:.3g} at {f[0]:g} Hz)")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise DataError(f"loop gain never falls to 1 (ends at {magnitude[-1]:.3g} "
                        f"at {f[-1]:g} Hz)")
    return int(below[0])


def crossover_hz(f, t):
    f = np.asarray(f, dtype=float)
    index = _crossover_index(f, t)
    log_f = np.log10(f[index - 1:index + 1])
    log_magnitude = np.log10(np.abs(np.asarray(t)[index - 1:index + 1]))
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    return float(10 ** (log_f[0] + fraction * (log_f[1] - log_f[0])))


def phase_margin(f, t):
    f = np.asarray(f, dtype=float)
    t = np.asarray(t)
    f_cross = crossover_hz(f, t)

    # Unwrap from the first point, taken within plus or minus 180 degrees
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.round(phase[0] / 360)
    phase_cross = np.interp(np.log10(f_cross), np.log10(f), phase)
    return float(180 + phase_cross)


def start_gain(t):
    """Loop gain magnitude at the sweep's first frequency."""
    return float(np.abs(np.asarray(t)[0]))


# ------------------------------------------------------------------ main

def loop_from_file(path):
    table = read_columns(path, COLUMNS, COLUMNS[1:])
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = voltage_ratio(table["va_v"], table["vb_v"])
        ti = current_ratio(table["iab_i"], table["iinj_i"])
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise DataError(f"{path}: injection ratio divides by zero")
    return table["frequency"], loop_gain(tv, ti)


def _loop_names(folder):
    names = list(LOOPS)
    for path in sorted(glob.glob(os.path.join(folder, "loop_*.txt"))):
        match = re.fullmatch(r"loop_(\w+)\.txt", os.path.basename(path))
        if not match:
            raise DataError(f"{path}: loop file name is not loop_<name>.txt")
        if match.group(1) not in names:
            names.append(match.group(1))
    return names


def main():
    folder = signoff_dir()
    margins = {}
    crossovers = {}
    starts = {}
    for name in _loop_names(folder):
        path = os.path.join(folder, f"loop_{name}.txt")
        f, t = loop_from_file(path)
        try:
            margins[f"pm_{name}_deg"] = phase_margin(f, t)
            crossovers[f"crossover_{name}_khz"] = crossover_hz(f, t) / 1e3
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
        starts[f"start_gain_{name}"] = start_gain(t)
    print_figures({**margins, **crossovers, **starts})


if __name__ == "__main__":
    run_main(main)
