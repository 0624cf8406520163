# ------------------------------------------------------------------
# step.py   output recovery after input steps and a blanked artefact
# ------------------------------------------------------------------

import math
import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.enable import OUT1, SETTLE, band_entry, falling_edge
from petalyn.linearity import interval_mean

STEPS      = ("pos10", "neg10", "pos100", "neg100", "cm100")
RANGES     = ("high", "low")
STEP_AT    = 2e-3
REST       = (1.4e-3, 1.9e-3)
BAND       = 10e-3
BLANK      = "v(blank)"
SUPPLY     = "v(vdd)"
LOGIC      = 1.0          # least high level of blank and vdd, V
OVERLOAD   = 0.3          # out1 swing from rest beyond the window edge, fraction of vdd
HOLD_LIMIT = 50e-6        # half the detector hold, s


# ------------------------------------------------------------------ settle

def settle_fall(t, settle, start, vdd):
    """Last fall of settle through vdd/2 after start.

    None when settle stays low from start on, inf when it is high at the end.
    """
    t = np.asarray(t, dtype=float)
    settle = np.asarray(settle, dtype=float)
    if not vdd > LOGIC:
        raise DataError(f"supply at {vdd:.3g} V, below {LOGIC:g} V")

    # A trace off the supply or ending between levels is not settle
    low, high = float(np.min(settle)), float(np.max(settle))
    if high > 1.25 * vdd or low < -0.25 * vdd:
        raise DataError(f"settle spans {low:.3g} to {high:.3g} V, outside the "
                        f"{vdd:.3g} V supply")
    if 0.1 * vdd < settle[-1] < 0.9 * vdd:
        raise DataError(f"settle ends at {settle[-1]:.3g} V, between logic levels")

    threshold = vdd / 2
    if not np.any(settle[t >= start] > threshold):
        return None
    if settle[-1] > threshold:
        return math.inf
    return falling_edge(t, settle, threshold)


def overload_length(t, out1, start, swing, rest=REST):
    """Longest stretch after start with out1 beyond swing of its rest level."""
    t = np.asarray(t, dtype=float)
    out1 = np.asarray(out1, dtype=float)
    level = interval_mean(t, out1, *rest)
    after = t >= start
    beyond = np.concatenate(([False], np.abs(out1[after] - level) > swing, [False]))
    edges = np.nonzero(np.diff(beyond.astype(int)))[0]
    if len(edges) == 0:
        return 0.0
    times = t[after]
    return float(np.max(times[edges[1::2] - 1] - times[edges[0::2]]))


# ------------------------------------------------------------------ recovery

def recovery_time(t, out, start, pulse_end=None, rest=REST, band=BAND):
    """Time from start until out last enters +/- band of its mean over rest.

    pulse_end, settle's last fall after start, holds the figure until then,
    because out sits at rest while settle shorts the first stage.
    """
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise DataError(f"run ends at {t[-1]:g} s, before {start:g} s")
    if rest[1] > start:
        raise DataError(f"rest window ends at {rest[1]:g} s, after {start:g} s")

    level = interval_mean(t, out, *rest)
    entry = band_entry(t[after], out[after], level, band)
    if entry is None or pulse_end == math.inf:
        return float(t[-1] - start)
    if pulse_end is not None:
        entry = max(entry, pulse_end)
    return max(0.0, entry - start)


def step_recovery(table):
    t = table["time"]
    vdd = float(np.mean(table[SUPPLY]))
    pulse_end = settle_fall(t, table[SETTLE], STEP_AT, vdd)
    recovery = recovery_time(t, table["v(out)"], STEP_AT, pulse_end)

    # A step that stays inside the window never fires the detector, so out alone counts
    if pulse_end is None:
        # out1 needs tens of milliseconds to come back by itself, so an
        # overload longer than HOLD_LIMIT must have ended in a settle pulse.
        overload = overload_length(t, table[OUT1], STEP_AT, OVERLOAD * vdd)
        if overload > HOLD_LIMIT:
            raise DataError(f"settle never rises after {STEP_AT:g} s, although out1 stays "
                            f"{OVERLOAD * vdd:.3g} V off rest for {overload * 1e3:.3g} ms")
    return recovery


def blank_fall(t, blank):
    blank = np.asarray(blank, dtype=float)
    high = float(np.max(blank))
    if high < LOGIC:
        raise DataError(f"blank never rises (highest {high:.3g} V)")
    fall = falling_edge(t, blank, high / 2)
    if fall is None:
        raise DataError("blank does not fall")
    return fall


def blank_recovery(table):
    t = table["time"]
    vdd = float(np.mean(table[SUPPLY]))
    fall = blank_fall(t, table[BLANK])
    if np.interp(fall, t, table[SETTLE]) < vdd / 2:
        raise DataError(f"settle is low when blank falls at {fall:g} s")
    pulse_end = settle_fall(t, table[SETTLE], fall, vdd)
    return recovery_time(t, table["v(out)"], fall, pulse_end)


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    figures = {}
    for range_name in RANGES:
        for step in STEPS:
            path = os.path.join(folder, f"step_{step}_{range_name}.txt")
            table = read_columns(path, ["time", "v(out)", OUT1, SETTLE, SUPPLY])
            try:
                recovery = step_recovery(table)
            except DataError as error:
                raise DataError(f"{path}: {error}") from None
            figures[f"recovery_{step}_{range_name}_ms"] = recovery * 1e3

    for range_name in RANGES:
        path = os.path.join(folder, f"blank_{range_name}.txt")
        table = read_columns(path, ["time", "v(out)", OUT1, SETTLE, SUPPLY, BLANK])
        try:
            recovery = blank_recovery(table)
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
        figures[f"blank_recovery_{range_name}_ms"] = recovery * 1e3
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
