# ------------------------------------------------------------------
# band.py   monitor path gain, corners, noise bandwidth and noise
# ------------------------------------------------------------------

import math
import os

import numpy as np

from petalyn.ac import band_corners, gain_db_at
from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.noise import range_noise

GRID = 4001


# ------------------------------------------------------------------ integrals

def _log_interp(grid, f, values):
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(values)))


def noise_bandwidth(f, h):
    """Integral of |H|^2 over frequency, divided by the peak of |H|^2."""
    f = np.asarray(f, dtype=float)
    power = np.abs(np.asarray(h)) ** 2
    if np.any(power <= 0):
        raise DataError("gain magnitude is zero")
    grid = np.geomspace(f[0], f[-1], GRID)
    grid[0], grid[-1] = f[0], f[-1]
    return float(np.trapezoid(_log_interp(grid, f, power), grid) / power.max())


def total_rms(f, density):
    """rms of a density in units per root hertz over the whole sweep."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise DataError("noise density is not positive")
    grid = np.geomspace(f[0], f[-1], GRID)
    grid[0], grid[-1] = f[0], f[-1]
    return float(math.sqrt(np.trapezoid(_log_interp(grid, f, density ** 2), grid)))


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()

    path = os.path.join(folder, "ac_band.txt")
    table = read_columns(path, ["frequency", "v(out)"], ["v(out)"])
    try:
        gain = gain_db_at(table["frequency"], table["v(out)"])
        f_low, f_high = band_corners(table["frequency"], table["v(out)"])
        bandwidth = noise_bandwidth(table["frequency"], table["v(out)"])
    except DataError as error:
        raise DataError(f"{path}: {error}") from None

    input_noise = range_noise(os.path.join(folder, "noise_band.txt"),
                              os.path.join(folder, "gain_band.txt"))

    path = os.path.join(folder, "noise_out.txt")
    noise = read_columns(path, ["frequency", "onoise_spectrum"])
    try:
        output_noise = total_rms(noise["frequency"], noise["onoise_spectrum"])
    except DataError as error:
        raise DataError(f"{path}: {error}") from None

    print_figures({
        "band_gain_db":         gain,
        "band_hp_hz":           f_low,
        "band_lp_hz":           f_high,
        "band_nbw_hz":          bandwidth,
        "band_input_noise_uv":  input_noise * 1e6,
        "band_output_noise_mv": output_noise * 1e3,
    })


if __name__ == "__main__":
    run_main(main)
