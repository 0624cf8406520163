# ------------------------------------------------------------------
# enable.py   output settling time after enable
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import (DataError, print_figures, read_columns, read_values,
                          run_main, signoff_dir)


def window_mean(t, v, window):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = t[-1] - window
    if start < t[0]:
        raise DataError(f"run of {t[-1] - t[0]:g} s is shorter than the {window:g} s window")

    # Time-weighted, since the transient steps are uneven
    inside = t > start
    times = np.concatenate(([start], t[inside]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside]))
    return float(np.trapezoid(values, times) / window)


def _crossing(t, v, last, level):
    fraction = (v[last] - level) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def falling_edge(t, v, threshold):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v[-1] > threshold:
        return None
    high = np.nonzero(v > threshold)[0]
    if len(high) == 0:
        return None
    return _crossing(t, v, int(high[-1]), threshold)


def band_entry(t, out, final, band):
    deviation = out - final
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if len(outside) == 0:
        return float(t[0])
    last = int(outside[-1])
    if last == len(t) - 1:
        return None

    edge = band if deviation[last] > 0 else -band
    return _crossing(t, deviation, last, edge)


def settle_time(t, out, out1, vref, shift, settle=None, vdd=None,
                band=10e-3, window=1e-3, level_tol=50e-3):
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    run_length = float(t[-1] - t[0])

    # Settled at the wrong level counts as never settled
    final = window_mean(t, out, window)
    if abs(final - (vref + shift)) > level_tol:
        return run_length
    if abs(window_mean(t, out1, window) - vref) > level_tol:
        return run_length

    entry = band_entry(t, out, final, band)
    if entry is None:
        return run_length

    # The output can sit at its target through the unity-gain reset, so
    # the figure also waits for the settle pulse to end.
    if settle is not None:
        if vdd is None:
            raise DataError("settle trace given without vdd")
        pulse_end = falling_edge(t, settle, vdd / 2)
        if pulse_end is None:
            return run_length
        entry = max(entry, pulse_end)
    return entry - float(t[0])


# ------------------------------------------------------------------ main

OUT1   = "v(xdut.out1)"
SETTLE = "v(xdut.settle)"


def _range_settle(path, vref, shift, vdd, window=1e-3):
    table = read_columns(path, ["time", "v(out)", OUT1, SETTLE])
    try:
        settle = settle_time(table["time"], table["v(out)"], table[OUT1], vref, shift,
                             table[SETTLE], vdd)
        out_error = window_mean(table["time"], table["v(out)"], window) - (vref + shift)
        out1_error = window_mean(table["time"], table[OUT1], window) - vref
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return settle, abs(out_error), abs(out1_error)


def main():
    folder = signoff_dir()
    targets = read_values(os.path.join(folder, "enable_targets.txt"),
                          ["vref", "vdd", "shift_high", "shift_low"])
    high = _range_settle(os.path.join(folder, "enable_high.txt"),
                         targets["vref"], targets["shift_high"], targets["vdd"])
    low = _range_settle(os.path.join(folder, "enable_low.txt"),
                        targets["vref"], targets["shift_low"], targets["vdd"])
    print_figures({
        "settle_high_ms":         high[0] * 1e3,
        "settle_low_ms":          low[0] * 1e3,
        "out_level_high_mv":      high[1] * 1e3,
        "out_level_low_mv":       low[1] * 1e3,
        "out1_level_high_mv":     high[2] * 1e3,
        "out1_level_low_mv":      low[2] * 1e3,
    })


if __name__ == "__main__":
    run_main(main)
