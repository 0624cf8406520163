# ------------------------------------------------------------------
# window.py   detector edges, hold and release against out1's levels
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.enable import OUT1
from petalyn.linearity import interval_mean

RANGES     = ("high", "low")
RAMP       = "v(ramp)"
STEP       = "v(step)"
TRIGGER    = "v(trigger_step)"
SUPPLY     = "i(vstep_sup)"
VREF       = "v(vref)"
VDD        = "v(vdd)"

# detectors alone: quiet, then each input moves up, then down
QUIET      = (0.3e-3, 0.5e-3)
UPWARD     = 0.5e-3
DOWNWARD   = 2.8e-3

# channel: rest, 3 mV peaks of each sign, then each rail
REST       = (0.8e-3, 1e-3)
LINEAR_UP  = (1e-3, 1.2e-3)
LINEAR_DN  = (1.4e-3, 1.6e-3)
RAIL_UP    = (2e-3, 2.07e-3)
RAIL_DN    = (4e-3, 4.07e-3)


def first_crossing(t, v, level, after, rising):
    """First time after `after` that v crosses level in the given sense."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (t[1:] > after))[0]
    if len(index) == 0:
        sense = "rises" if rising else "falls"
        raise DataError(f"never {sense} through {level:.4g} V after {after:g} s")
    k = int(index[0])
    return float(t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]))


def window_edges(t, ramp, above_b, below, vdd):
    """Input levels (V) at which the comparators switch on slow ramps."""
    upper_at = first_crossing(t, above_b, vdd / 2, UPWARD, rising=False)
    lower_at = first_crossing(t, below, vdd / 2, DOWNWARD, rising=True)
    return float(np.interp(upper_at, t, ramp)), float(np.interp(lower_at, t, ramp))


def hold_release(t, above_b, below, trigger, vdd):
    """Hold (s) after an input step out and release (s) after it is back."""
    half = vdd / 2
    figures = {}
    for side, flag, start, outward in (("upper", above_b, UPWARD, False),
                                       ("lower", below, DOWNWARD, True)):
        out_at = first_crossing(t, flag, half, start, rising=outward)
        back_at = first_crossing(t, flag, half, out_at, rising=not outward)
        rise = first_crossing(t, trigger, half, out_at, rising=True)
        if rise > back_at:
            raise DataError(f"trigger rises at {rise:g} s, after the {side} input is "
                            f"back at {back_at:g} s")
        figures[f"{side}_hold"] = rise - out_at
        figures[f"{side}_release"] = first_crossing(t, trigger, half, back_at,
                                                    rising=False) - back_at
    return figures


def out1_levels(t, out1):
    """Largest linear swing and rail levels of out1, absolute (V)."""
    t = np.asarray(t, dtype=float)
    out1 = np.asarray(out1, dtype=float)
    if t[-1] < RAIL_DN[1]:
        raise DataError(f"run ends at {t[-1]:g} s, before {RAIL_DN[1]:g} s")

    def inside(window):
        values = out1[(t >= window[0]) & (t <= window[1])]
        if len(values) == 0:
            raise DataError(f"no samples from {window[0]:g} to {window[1]:g} s")
        return values

    rest = interval_mean(t, out1, *REST)
    return {
        "linear_upper": rest + float(np.max(inside(LINEAR_UP) - rest)),
        "linear_lower": rest - float(np.max(rest - inside(LINEAR_DN))),
        "rail_upper":   float(np.max(inside(RAIL_UP))),
        "rail_lower":   float(np.min(inside(RAIL_DN))),
    }


def worst_levels(levels):
    """The widest linear swing and the narrowest rails over the ranges."""
    return {
        "linear_upper": max(level["linear_upper"] for level in levels),
        "linear_lower": min(level["linear_lower"] for level in levels),
        "rail_upper":   min(level["rail_upper"] for level in levels),
        "rail_lower":   max(level["rail_lower"] for level in levels),
    }


def window_margin(edges, levels):
    """Least distance of either edge from the linear swing or the rail."""
    return min(edges["upper"] - levels["linear_upper"],
               levels["rail_upper"] - edges["upper"],
               levels["linear_lower"] - edges["lower"],
               edges["lower"] - levels["rail_lower"])


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    path = os.path.join(folder, "window_high.txt")
    table = read_columns(path, ["time", RAMP, "v(xramp.above_b)", "v(xramp.below)",
                                "v(xstep.above_b)", "v(xstep.below)", TRIGGER, SUPPLY,
                                OUT1, VREF, VDD])
    t = table["time"]
    try:
        vdd = interval_mean(t, table[VDD], *QUIET)
        vref = interval_mean(t, table[VREF], *QUIET)
        current = -interval_mean(t, table[SUPPLY], *QUIET)
        upper, lower = window_edges(t, table[RAMP], table["v(xramp.above_b)"],
                                    table["v(xramp.below)"], vdd)
        timing = hold_release(t, table["v(xstep.above_b)"], table["v(xstep.below)"],
                              table[TRIGGER], vdd)
        levels = [out1_levels(t, table[OUT1])]
    except DataError as error:
        raise DataError(f"{path}: {error}") from None

    path = os.path.join(folder, "window_low.txt")
    table = read_columns(path, ["time", OUT1])
    try:
        levels.append(out1_levels(table["time"], table[OUT1]))
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    worst = worst_levels(levels)

    print_figures({
        "window_upper_v":       upper - vref,
        "window_lower_v":       vref - lower,
        "hold_upper_us":        timing["upper_hold"] * 1e6,
        "hold_lower_us":        timing["lower_hold"] * 1e6,
        "release_upper_ms":     timing["upper_release"] * 1e3,
        "release_lower_ms":     timing["lower_release"] * 1e3,
        "out1_linear_upper_v":  worst["linear_upper"] - vref,
        "out1_linear_lower_v":  vref - worst["linear_lower"],
        "out1_rail_upper_v":    worst["rail_upper"] - vref,
        "out1_rail_lower_v":    vref - worst["rail_lower"],
        "window_margin_v":      window_margin({"upper": upper, "lower": lower}, worst),
        "detector_idd_na":      current * 1e9,
    })


if __name__ == "__main__":
    run_main(main)
