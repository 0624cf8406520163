# ------------------------------------------------------------------
# spike.py   spike gain and delay from the ADC samples
# ------------------------------------------------------------------

import math
import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, require, run_main, signoff_dir
from petalyn.enable import SETTLE
from petalyn.spikegen import read_pwl
from petalyn.tone import ENABLE, settle_pulses

DEFAULT_SPIKE = os.path.join("tests", "cases", "spike.pwl")
WINDOWS       = {"high": (3e-3, 23e-3), "low": (33e-3, 55e-3)}
DELAYS        = np.arange(501) * 1e-6
MIN_SAMPLES   = 50
RANGE_PULSE   = (24e-3, 25.5e-3)    # the pulse after range falls, with room to end


# ------------------------------------------------------------------ fit

def fit_gain(t_samples, y_samples, t_in, x_in, delays):
    t_samples = np.asarray(t_samples, dtype=float)
    y = np.asarray(y_samples, dtype=float)
    delays = np.asarray(delays, dtype=float)

    # Delayed input, one row a delay
    shifted = (t_samples[None, :] - delays[:, None]).ravel()
    x = np.interp(shifted, t_in, x_in).reshape(len(delays), len(t_samples))

    x_centred = x - x.mean(axis=1, keepdims=True)
    y_centred = y - y.mean()
    power = np.sum(x_centred ** 2, axis=1)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = x_centred @ y_centred / power
    residual = y_centred[None, :] - slope[:, None] * x_centred
    rms = np.sqrt(np.mean(residual ** 2, axis=1))
    rms[~(power > 0)] = np.inf
    if not np.any(np.isfinite(rms)):
        raise DataError("input is flat over the fit window at every delay")

    best = int(np.argmin(rms))
    offset = y.mean() - slope[best] * x[best].mean()
    return float(slope[best]), float(delays[best]), float(offset), float(rms[best])


def gain_db(a):
    if not a > 0:
        raise DataError(f"fitted gain {a:.4g} is not positive")
    return 20 * math.log10(a)


# ------------------------------------------------------------------ sampling

def sample_track_hold(t, v, clock_t, clock_v, threshold):
    clock_t = np.asarray(clock_t, dtype=float)
    clock_v = np.asarray(clock_v, dtype=float)
    high = clock_v > threshold
    falling = np.nonzero(high[:-1] & ~high[1:])[0]

    # End of each track phase
    fraction = (clock_v[falling] - threshold) / (clock_v[falling] - clock_v[falling + 1])
    edges = clock_t[falling] + fraction * (clock_t[falling + 1] - clock_t[falling])
    return edges, np.interp(edges, t, v)


# ------------------------------------------------------------------ main

def adc_samples(folder):
    samples_path = os.path.join(folder, "samples.txt")
    adc_path = os.path.join(folder, "adc.txt")
    if os.path.exists(samples_path) or not os.path.exists(adc_path):
        table = read_columns(samples_path, ["time", "v(adc)"])
        return samples_path, table["time"], table["v(adc)"], None

    table = read_columns(adc_path, ["time", "v(adc)", "v(clk)"])
    threshold = 0.5 * np.max(table["v(clk)"])
    times, values = sample_track_hold(table["time"], table["v(adc)"],
                                      table["time"], table["v(clk)"], threshold)
    return adc_path, times, values, table


def unexpected_pulses(path, table):
    """Settle pulses other than those after en rises and after range falls."""
    require(table, [SETTLE], path)
    threshold = 0.5 * np.max(table["v(clk)"])
    try:
        return settle_pulses(table["time"], table[SETTLE], threshold, (ENABLE, RANGE_PULSE))
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def main():
    folder = signoff_dir()
    path, times, values, table = adc_samples(folder)
    spike_path = os.environ.get("PETALYN_SPIKE", DEFAULT_SPIKE)
    t_in, x_in = read_pwl(spike_path)

    gains, delays, residuals = {}, {}, {}
    for name, (start, stop) in WINDOWS.items():
        inside = (times >= start) & (times <= stop)
        if np.count_nonzero(inside) < MIN_SAMPLES:
            raise DataError(f"{path}: {np.count_nonzero(inside)} samples from "
                            f"{start * 1e3:g} to {stop * 1e3:g} ms, "
                            f"fewer than {MIN_SAMPLES}")
        try:
            a, delay, _, rms = fit_gain(times[inside], values[inside], t_in, x_in, DELAYS)
            gains[f"spike_gain_{name}_db"] = gain_db(a)
        except DataError as error:
            raise DataError(f"{path}: {name} range: {error}") from None
        delays[f"spike_delay_{name}_us"] = delay * 1e6
        residuals[f"spike_residual_{name}_uv"] = rms * 1e6

    pulses = {}
    if table is not None:
        pulses["spike_settle_pulses"] = unexpected_pulses(path, table)
    print_figures({**gains, **delays, **residuals, **pulses})


if __name__ == "__main__":
    run_main(main)
