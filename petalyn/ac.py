# ------------------------------------------------------------------
# ac.py   mid-band gain and -3 dB corners
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir

HALF_POWER_DB = 3.0103


def _magnitude_db(h):
    magnitude = np.abs(np.asarray(h))
    if np.any(magnitude <= 0):
        raise DataError("gain magnitude is zero, no dB value")
    return 20 * np.log10(magnitude)


def gain_db_at(f, h, f0=1e3):
    f = np.asarray(f, dtype=float)
    if not f[0] <= f0 <= f[-1]:
        raise DataError(f"{f0:g} Hz is outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    return float(np.interp(np.log10(f0), np.log10(f), _magnitude_db(h)))


def _first_crossing(log_f, gain, level):
    below = np.nonzero(gain <= level)[0]
    below = below[below > 0]
    if len(below) == 0:
        return None
    index = below[0]
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))


def band_corners(f, h, f_mid=1e3):
    f = np.asarray(f, dtype=float)
    gain = _magnitude_db(h)
    log_f = np.log10(f)
    gain_mid = gain_db_at(f, h, f_mid)
    level = gain_mid - HALF_POWER_DB

    # Walk out from mid-band
    lower = f < f_mid
    upper = f > f_mid
    f_low = _first_crossing(np.append(np.log10(f_mid), log_f[lower][::-1]),
                            np.append(gain_mid, gain[lower][::-1]), level)
    f_high = _first_crossing(np.append(np.log10(f_mid), log_f[upper]),
                             np.append(gain_mid, gain[upper]), level)
    if f_low is None:
        raise DataError(f"lower -3 dB corner is below the sweep ({f[0]:g} Hz)")
    if f_high is None:
        raise DataError(f"upper -3 dB corner is above the sweep ({f[-1]:g} Hz)")
    return float(f_low), float(f_high)


def spread_pct(a, b):
    smaller, larger = min(a, b), max(a, b)
    if smaller <= 0:
        raise DataError("spread of a non-positive value")
    return (larger / smaller - 1) * 100


# ------------------------------------------------------------------ main

def _range_figures(path):
    table = read_columns(path, ["frequency", "v(out)"], ["v(out)"])
    try:
        gain = gain_db_at(table["frequency"], table["v(out)"])
        f_low, f_high = band_corners(table["frequency"], table["v(out)"])
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return gain, f_low, f_high


def main():
    folder = signoff_dir()
    gain_high, fl_high, fh_high = _range_figures(os.path.join(folder, "ac_high.txt"))
    gain_low, fl_low, fh_low = _range_figures(os.path.join(folder, "ac_low.txt"))
    print_figures({
        "gain_high_db":  gain_high,
        "gain_low_db":   gain_low,
        "fh_high_khz":   fh_high / 1e3,
        "fh_low_khz":    fh_low / 1e3,
        "fh_spread_pct": spread_pct(fh_high, fh_low),
        "fl_high_hz":    fl_high,
        "fl_low_hz":     fl_low,
    })


if __name__ == "__main__":
    run_main(main)
