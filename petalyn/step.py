# ------------------------------------------------------------------
# step.py   out1 recovery time after input steps
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.enable import OUT1, band_entry
from petalyn.linearity import interval_mean

STEP_AT = 2e-3
REST    = (1.5e-3, 2e-3)
BAND    = 10e-3


def recovery_time(t, out1, step_at=STEP_AT, rest=REST, band=BAND):
    t = np.asarray(t, dtype=float)
    out1 = np.asarray(out1, dtype=float)
    after = t >= step_at
    if np.count_nonzero(after) < 2:
        raise DataError(f"run ends at {t[-1]:g} s, before the step at {step_at:g} s")

    level = interval_mean(t, out1, *rest)
    entry = band_entry(t[after], out1[after], level, band)
    if entry is None:
        return float(t[-1] - step_at)
    return max(0.0, entry - step_at)


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    figures = {}
    for sign in ("pos", "neg"):
        path = os.path.join(folder, f"step_{sign}.txt")
        table = read_columns(path, ["time", OUT1])
        try:
            figures[f"recovery_{sign}_ms"] = recovery_time(table["time"], table[OUT1]) * 1e3
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
