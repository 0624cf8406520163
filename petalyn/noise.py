# ------------------------------------------------------------------
# noise.py   input-referred noise, NEF and device group shares
# ------------------------------------------------------------------

import math
import os
import re

import numpy as np

from petalyn.data import (DataError, print_figures, read_columns, read_text, read_values,
                          run_main, signoff_dir)

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
BAND_LOW  = 300.0
BAND_HIGH = 5000.0
BANDWIDTH = 4.7e3
GRID      = 4001

# Groups follow the instance names of first_stage (xnet, xota) and its
# cells.  Every device outside the first stage counts as a later stage.
# An extracted first stage has numbered devices (x0, x1, ...), so only its
# whole share against the later stages can be told apart.
NOISE_GROUPS = {
    "pair":   [re.compile(r"\.xota\.xm[12]\.")],
    "sinks":  [re.compile(r"\.xota\.x(ns|rs)")],
    "mirror": [re.compile(r"\.xota\.xp[mc]\d")],
    "pseudo": [re.compile(r"\.xnet\.x[rfb][pn]\d")],
    "later":  [re.compile(r"^(?!.*\.x(ota|net)\.)")],
}
EXTRACTED_GROUPS = {
    "first_stage": [re.compile(r"\.xfs\.x\d+\.")],
    "later":       [re.compile(r"^(?!.*\.xfs\.x\d+\.)")],
}


def noise_groups(contributions):
    extracted = EXTRACTED_GROUPS["first_stage"][0]
    if any(extracted.search(name) for name in contributions):
        return EXTRACTED_GROUPS
    return NOISE_GROUPS


# ------------------------------------------------------------------ integration

def input_noise_rms(f, out_density, gain_mag, f1=BAND_LOW, f2=BAND_HIGH):
    f = np.asarray(f, dtype=float)
    out_density = np.asarray(out_density, dtype=float)
    gain_mag = np.abs(np.asarray(gain_mag))
    if not f1 < f2:
        raise DataError(f"noise band {f1:g} to {f2:g} Hz is empty")
    if not (f[0] <= f1 * (1 + 1e-9) and f[-1] >= f2 * (1 - 1e-9)):
        raise DataError(f"noise band {f1:g} to {f2:g} Hz is not inside the data "
                        f"({f[0]:g} to {f[-1]:g} Hz)")
    if np.any(gain_mag <= 0) or np.any(out_density <= 0):
        raise DataError("noise density or gain is not positive")

    # Interpolating in log-log keeps 1/f and white segments exact.
    log_integrand = 2 * np.log(out_density / gain_mag)
    grid = np.geomspace(f1, f2, GRID)
    grid[0], grid[-1] = f1, f2
    integrand = np.exp(np.interp(np.log(grid), np.log(f), log_integrand))
    return float(math.sqrt(np.trapezoid(integrand, grid)))


def nef(v_rms, i_total, temp_c, bandwidth):
    kelvin = temp_c + 273.15
    thermal_voltage = BOLTZMANN * kelvin / CHARGE
    return v_rms * math.sqrt(2 * i_total / (math.pi * thermal_voltage
                                            * 4 * BOLTZMANN * kelvin * bandwidth))


# ------------------------------------------------------------------ device groups

def _matches(name, pattern):
    if isinstance(pattern, str):
        return name.startswith(pattern)
    return pattern.search(name) is not None


def group_shares(contributions, groups):
    if "other" in groups:
        raise DataError("group name 'other' is reserved")
    total = 0.0
    sums = {group: 0.0 for group in groups}
    sums["other"] = 0.0
    for name, power in contributions.items():
        if not (math.isfinite(power) and power >= 0):
            raise DataError(f"device {name} has noise power {power}")
        found = [group for group, patterns in groups.items()
                 if any(_matches(name, pattern) for pattern in patterns)]
        if len(found) > 1:
            raise DataError(f"device {name} matches groups {', '.join(found)}")
        sums[found[0] if found else "other"] += power
        total += power
    if total <= 0:
        raise DataError("total device noise is zero")
    return {group: 100 * power / total for group, power in sums.items()}


def read_device_noise(path):
    path = str(path)
    lines = read_text(path).splitlines()

    contributions = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            power = float(fields[1])
        except ValueError:
            raise DataError(f"{path}: line {number} is not 'name value'") from None
        if not (math.isfinite(power) and power >= 0):
            raise DataError(f"{path}: line {number} has noise power {fields[1]}")
        name = fields[0].lower()
        if name in contributions:
            raise DataError(f"{path}: device {name} given twice")
        contributions[name] = power
    if not contributions:
        raise DataError(f"{path}: empty file")

    # A device listed beside its own noise sources would count twice
    names = sorted(contributions)
    for name, following in zip(names, names[1:]):
        if following.startswith((name + ".", name + "_")):
            raise DataError(f"{path}: {following} is a noise source of {name}, "
                            "list each device once")
    return contributions


def read_noise_summary(path):
    """Device totals from ngspice's `print all` of a noise2 plot."""
    path = str(path)
    lines = read_text(path).splitlines()

    totals = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise DataError(f"{path}: line {number} is not 'name = value'")
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}: line {number} has value {text}") from None
        if not math.isfinite(value):
            raise DataError(f"{path}: line {number} has value {text}")
        if key.startswith("onoise_total") and len(key) > len("onoise_total"):
            totals[key[len("onoise_total"):].lstrip("._").lower()] = value ** 2
    if not totals:
        raise DataError(f"{path}: no device noise totals")

    # Drop the partial sources (.id, .1overf, _thermal) listed under each device
    names = sorted(totals)
    partial = {following for name in names for following in names
               if following != name and following.startswith((name + ".", name + "_"))}
    return {name: power for name, power in totals.items() if name not in partial}


# ------------------------------------------------------------------ main

def range_noise(noise_path, gain_path):
    noise = read_columns(noise_path, ["frequency", "onoise_spectrum"])
    gain = read_columns(gain_path, ["frequency", "v(out)"], ["v(out)"])
    # ngspice steps .noise and .ac on slightly different grids
    f_noise, f_gain = noise["frequency"], gain["frequency"]
    if f_gain[0] > f_noise[0] * (1 + 1e-6) or f_gain[-1] < f_noise[-1] * (1 - 1e-6):
        raise DataError(f"{gain_path}: frequencies do not cover those of {noise_path}")
    magnitude = np.abs(gain["v(out)"])
    if np.any(magnitude <= 0):
        raise DataError(f"{gain_path}: gain is zero")
    gain_mag = np.exp(np.interp(np.log(f_noise), np.log(f_gain), np.log(magnitude)))
    try:
        return input_noise_rms(f_noise, noise["onoise_spectrum"], gain_mag)
    except DataError as error:
        raise DataError(f"{noise_path}: {error}") from None


def main():
    folder = signoff_dir()
    noise_high = range_noise(os.path.join(folder, "noise_high.txt"),
                             os.path.join(folder, "gain_high.txt"))
    noise_low = range_noise(os.path.join(folder, "noise_low.txt"),
                            os.path.join(folder, "gain_low.txt"))
    stage = read_values(os.path.join(folder, "first_stage_current.txt"),
                        ["i_first_stage_ua", "temp_c"])
    if stage["i_first_stage_ua"] <= 0:
        raise DataError(f"{os.path.join(folder, 'first_stage_current.txt')}: "
                        "first-stage current is not positive")

    figures = {
        "noise_high_uv": noise_high * 1e6,
        "noise_low_uv":  noise_low * 1e6,
        "nef_high":      nef(noise_high, stage["i_first_stage_ua"] * 1e-6,
                             stage["temp_c"], BANDWIDTH),
    }

    # Optional device split
    for range_name in ("high", "low"):
        path = os.path.join(folder, f"noise_summary_{range_name}.txt")
        if os.path.exists(path):
            contributions = read_noise_summary(path)
        else:
            path = os.path.join(folder, f"noise_devices_{range_name}.txt")
            if not os.path.exists(path):
                continue
            contributions = read_device_noise(path)
        try:
            shares = group_shares(contributions, noise_groups(contributions))
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
        for group, share in shares.items():
            figures[f"noise_share_{group}_{range_name}_pct"] = share

    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
