# ------------------------------------------------------------------
# rangechange.py   output settling after each range edge
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, read_values, run_main, signoff_dir
from petalyn.enable import OUT1, SETTLE, settle_time

FALL_AT = 2e-3
RISE_AT = 8e-3


def edge_settle(t, out, out1, settle, start, stop, vref, shift, vdd):
    inside = (t >= start) & (t < stop)
    if np.count_nonzero(inside) < 10:
        raise DataError(f"fewer than 10 samples from {start:g} to {stop:g} s")
    return settle_time(t[inside], out[inside], out1[inside], vref, shift,
                       settle[inside], vdd)


def main():
    folder = signoff_dir()
    path = os.path.join(folder, "range.txt")
    targets = read_values(os.path.join(folder, "range_targets.txt"),
                          ["vref", "vdd", "shift_high", "shift_low"])
    table = read_columns(path, ["time", "v(out)", OUT1, SETTLE])
    t = table["time"]
    if t[-1] < 2 * RISE_AT - FALL_AT:
        raise DataError(f"{path}: run ends at {t[-1]:g} s, before the last window")

    traces = (t, table["v(out)"], table[OUT1], table[SETTLE])
    try:
        fall = edge_settle(*traces, FALL_AT, RISE_AT,
                           targets["vref"], targets["shift_low"], targets["vdd"])
        rise = edge_settle(*traces, RISE_AT, 2 * RISE_AT - FALL_AT,
                           targets["vref"], targets["shift_high"], targets["vdd"])
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    print_figures({"range_settle_fall_ms": fall * 1e3, "range_settle_rise_ms": rise * 1e3})


if __name__ == "__main__":
    run_main(main)
