# ------------------------------------------------------------------
# step.py   output recovery after input steps and a blanked artefact
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.enable import OUT1, SETTLE, band_entry, falling_edge
from petalyn.linearity import interval_mean

STEPS   = ("pos10", "neg10", "pos100", "neg100", "cm100")
RANGES  = ("high", "low")
STEP_AT = 2e-3
REST    = (1.4e-3, 1.9e-3)
BAND    = 10e-3
BLANK   = "v(blank)"
LOGIC   = 1.0             # least high level of blank, V


def recovery_time(t, out, start, rest=REST, band=BAND):
    """Time from start until out last enters +/- band of its mean over rest."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise DataError(f"run ends at {t[-1]:g} s, before {start:g} s")
    if rest[1] > start:
        raise DataError(f"rest window ends at {rest[1]:g} s, after {start:g} s")

    level = interval_mean(t, out, *rest)
    entry = band_entry(t[after], out[after], level, band)
    if entry is None:
        return float(t[-1] - start)
    return max(0.0, entry - start)


def blank_fall(t, blank):
    blank = np.asarray(blank, dtype=float)
    high = float(np.max(blank))
    if high < LOGIC:
        raise DataError(f"blank never rises (highest {high:.3g} V)")
    fall = falling_edge(t, blank, high / 2)
    if fall is None:
        raise DataError("blank does not fall")
    return fall


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    figures = {}
    for range_name in RANGES:
        for step in STEPS:
            path = os.path.join(folder, f"step_{step}_{range_name}.txt")
            table = read_columns(path, ["time", "v(out)", OUT1, SETTLE])
            try:
                recovery = recovery_time(table["time"], table["v(out)"], STEP_AT)
            except DataError as error:
                raise DataError(f"{path}: {error}") from None
            figures[f"recovery_{step}_{range_name}_ms"] = recovery * 1e3

    for range_name in RANGES:
        path = os.path.join(folder, f"blank_{range_name}.txt")
        table = read_columns(path, ["time", "v(out)", OUT1, SETTLE, BLANK])
        try:
            fall = blank_fall(table["time"], table[BLANK])
            recovery = recovery_time(table["time"], table["v(out)"], fall)
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
        figures[f"blank_recovery_{range_name}_ms"] = recovery * 1e3
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
