# ------------------------------------------------------------------
# model.py   fits the Verilog-A channel and compares its noise
# ------------------------------------------------------------------

import math
import os
import re
import subprocess

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

from petalyn.ac import band_corners, gain_db_at
from petalyn.data import (DataError, print_figures, read_columns, read_text, read_values,
                          run_main)
from petalyn.linearity import harmonic_phasors
from petalyn.noise import range_noise

RANGES      = ("high", "low")
OSDI        = "build/model/channel.osdi"
DECKS       = "benches/model"
SWING_TONE  = 1e3
SWING_PEAK  = 10e-3          # differential, V
SWING_START = 2e-3
SWING_SPAN  = 5              # periods at the end of the run
FIT_DROP_DB = 20             # the band fit stops this far below mid-band
TONE        = 200.0          # distortion run, Hz
TONE_WINDOW = 10e-3          # its last two periods
KNEE_RANGE  = (1.5, 40.0)
TIMEOUT     = 1800           # s, for one ngspice run

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=15
set ngbehavior=hsa
"""

PARAMETERS = ("gain", "lower", "upper", "second", "white", "flicker",
              "offset", "swing_top", "swing_bottom", "knee", "curvature", "saturation")


# ------------------------------------------------------------------ model equations

def band_response(f, gain, lower, upper, second):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    high_pass = (s / (2 * np.pi * lower)) / (1 + s / (2 * np.pi * lower))
    return gain * high_pass / (1 + s / (2 * np.pi * upper)) / (1 + s / (2 * np.pi * second))


def noise_density(f, white, flicker):
    return np.sqrt(white + flicker / np.asarray(f, dtype=float))


def limit(x, top, bottom, knee):
    x = np.asarray(x, dtype=float)
    swing = np.where(x > 0, top, bottom)
    return x / (1 + np.abs(x / swing) ** knee) ** (1 / knee)


# ------------------------------------------------------------------ fits

def fit_band(f, h, f_mid=1e3):
    f = np.asarray(f, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(np.asarray(h)))
    f_low, f_high = band_corners(f, h, f_mid)
    gain_mid = gain_db_at(f, h, f_mid)

    # From a decade under the lower corner to FIT_DROP_DB under mid-band
    above = np.nonzero((f > f_high) & (magnitude_db < gain_mid - FIT_DROP_DB))[0]
    stop = f[above[0]] if len(above) else f[-1]
    window = (f >= f_low / 10) & (f <= stop)
    if np.count_nonzero(window) < 8:
        raise DataError(f"only {np.count_nonzero(window)} points between "
                        f"{f_low / 10:.3g} and {stop:.3g} Hz for the band fit")

    def residual(log_parameters):
        model = band_response(f[window], *np.exp(log_parameters))
        return 20 * np.log10(np.abs(model)) - magnitude_db[window]

    start = np.log([10 ** (gain_mid / 20), f_low, f_high, 4 * f_high])
    result = least_squares(residual, start, method="lm")
    gain, lower, upper, second = np.exp(result.x)
    upper, second = sorted((upper, second))
    worst = float(np.max(np.abs(result.fun)))
    return {"gain": gain, "lower": lower, "upper": upper, "second": second,
            "band_fit_error_db": worst}


def fit_noise(f, density):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(f) < 2:
        raise DataError("the noise fit needs two spot points or more")
    if np.any(density <= 0) or np.any(f <= 0):
        raise DataError("spot noise or frequency is not positive")

    # Relative error in power, white and flicker held non-negative
    power = density ** 2
    matrix = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), _ = nnls(matrix, np.ones_like(f))
    if white <= 0:
        raise DataError("spot noise gives no white level")
    return {"white": float(white), "flicker": float(flicker)}


def fit_distortion(t, out, frequency, lower):
    phasors = harmonic_phasors(t, out, frequency, count=3, length=TONE_WINDOW)
    amplitude = abs(phasors[0])
    if amplitude <= 0:
        raise DataError("no fundamental")

    # Harmonics in the frame where the fundamental is amplitude sin(theta)
    unit = phasors[0] / amplitude
    second = phasors[1] * unit ** -2
    third = phasors[2] * unit ** -3

    # x + c x^2 gives -c X^2 / 2 cos(2 theta), and only its size is kept
    curvature = -np.sign(second.imag) * 2 * abs(second) / amplitude ** 2

    # The pseudo-resistors' current s tanh(y / s) in the high-pass gives a
    # third harmonic of -h3(s) / (1 + 3 j w tau), where h3 is that of
    # s tanh(y / s) - y, so s is found from its size.
    if third.imag <= 0:
        raise DataError("third harmonic is not in the phase of a saturating "
                        f"pseudo-resistor's (it is at {np.degrees(np.angle(third)):.0f} deg)")
    forcing = abs(third) * math.hypot(1, 3 * frequency / lower)
    if not tanh_harmonic(amplitude, amplitude / 2) > forcing:
        raise DataError(f"third harmonic of {abs(third) / amplitude * 100:.3g}% is too large "
                        "for a saturating pseudo-resistor")
    saturation = brentq(lambda scale: tanh_harmonic(amplitude, scale) - forcing,
                        amplitude / 2, amplitude * 1e6, xtol=amplitude * 1e-9)
    return {"curvature": float(curvature), "saturation": float(saturation),
            "hd2_pct": float(abs(second) / amplitude * 100),
            "hd3_pct": float(abs(third) / amplitude * 100),
            "hd2_deg": float(np.degrees(np.angle(second))),
            "hd3_deg": float(np.degrees(np.angle(third)))}


def tanh_harmonic(amplitude, scale, points=720):
    theta = 2 * np.pi * np.arange(points) / points
    y = amplitude * np.sin(theta)
    residue = scale * np.tanh(y / scale) - y
    return float(2 * np.mean(residue * np.sin(3 * theta)))


def reference_sine(t, amplitude, frequency, start, h):
    t = np.asarray(t, dtype=float)
    phase = 2 * np.pi * frequency * (t - start) + np.angle(h)
    return np.abs(h) * amplitude * np.sin(phase)


def fit_swing(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (np.max(y) > 0 > np.min(y)):
        raise DataError("output does not swing both ways about its rest level")
    if np.max(np.abs(x)) < 1.2 * max(np.max(y), -np.min(y)):
        raise DataError("drive does not reach past the output swing")

    # The AC coupling moves the output under asymmetric clipping, so the
    # curve may sit off the origin by a shift the model does not carry.
    def residual(parameters):
        top, bottom, knee, shift = parameters
        return limit(x - shift, top, bottom, knee) - y

    reach = np.max(np.abs(x))
    start = [np.max(y), -np.min(y), 4.0, 0.0]
    bounds = ([1e-3, 1e-3, KNEE_RANGE[0], -reach / 2], [10.0, 10.0, KNEE_RANGE[1], reach / 2])
    result = least_squares(residual, start, bounds=bounds)
    top, bottom, knee, shift = result.x
    return {"swing_top": float(top), "swing_bottom": float(bottom), "knee": float(knee),
            "swing_shift_mv": float(shift * 1e3),
            "swing_fit_error_mv": float(np.sqrt(np.mean(result.fun ** 2)) * 1e3)}


# ------------------------------------------------------------------ parameter files

def model_card(parameters, vdd):
    lines = [f".param vdd = {vdd:.6g}", ".model petalyn petalyn_channel"]
    for range_name in RANGES:
        for name in PARAMETERS:
            lines.append(f"+ {name}_{range_name} = {parameters[f'{name}_{range_name}']:.9g}")
    lines.append(f"+ range_threshold = {vdd / 2:.6g}")
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")


# Each parameter's unit and scale in printed figures and tables
DISPLAY = {
    "gain":         ("",    lambda value: value),
    "lower":        ("hz",  lambda value: value),
    "upper":        ("khz", lambda value: value / 1e3),
    "second":       ("khz", lambda value: value / 1e3),
    "white":        ("nv",  lambda value: math.sqrt(value) * 1e9),
    "flicker":      ("nv",  lambda value: math.sqrt(value) * 1e9),
    "offset":       ("mv",  lambda value: value * 1e3),
    "swing_top":    ("mv",  lambda value: value * 1e3),
    "swing_bottom": ("mv",  lambda value: value * 1e3),
    "knee":         ("",    lambda value: value),
    "curvature":    ("",    lambda value: value),
    "saturation":   ("mv",  lambda value: value * 1e3),
}


def display_name(name, range_name):
    unit = DISPLAY[name][0]
    return f"{name}_{range_name}_{unit}" if unit else f"{name}_{range_name}"


def display_parameters(parameters):
    return {display_name(name, range_name): DISPLAY[name][1](parameters[f"{name}_{range_name}"])
            for range_name in RANGES for name in PARAMETERS}


def read_parameters(path):
    names = [f"{name}_{range_name}" for range_name in RANGES for name in PARAMETERS]
    return read_values(path, names)


# ------------------------------------------------------------------ ngspice

def run_deck(deck, folder, title, includes=(), osdi=None):
    root = os.getcwd()
    os.makedirs(folder, exist_ok=True)
    init = SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n"
    if osdi:
        if not os.path.isfile(osdi):
            raise DataError(f"{osdi}: compiled model is missing (run make model)")
        init += f"osdi {os.path.abspath(osdi)}\n"
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)

    body = read_text(os.path.join(root, deck))
    lines = [f"* {title}"] + [f".include {os.path.abspath(path)}" for path in includes]
    run = os.path.join(folder, "run.sp")
    with open(run, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)

    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except FileNotFoundError:
            raise DataError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise DataError(f"{run}: ngspice took over {TIMEOUT} s") from None
    text = read_text(log)
    if done.returncode != 0:
        raise DataError(f"{run}: ngspice exited {done.returncode}, see {log}")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise DataError(f"{run}: {errors[0].strip()}")


def input_density(noise_path, gain_path, gain_name):
    noise = read_columns(noise_path, ["frequency", "onoise_spectrum"])
    gain = read_columns(gain_path, ["frequency", gain_name], [gain_name])
    if len(noise["frequency"]) != len(gain["frequency"]) or not np.allclose(
            noise["frequency"], gain["frequency"], rtol=1e-6):
        raise DataError(f"{gain_path}: frequencies differ from those of {noise_path}")
    return noise["frequency"], noise["onoise_spectrum"] / np.abs(gain[gain_name])


def _spot_density(folder, range_name):
    return input_density(os.path.join(folder, f"spot_noise_{range_name}.txt"),
                         os.path.join(folder, f"spot_gain_{range_name}.txt"), "v(out1)")


def _swing(folder, range_name, h_tone):
    path = os.path.join(folder, f"swing_{range_name}.txt")
    table = read_columns(path, ["time", "v(out)"])
    t, out = table["time"], table["v(out)"]
    stop = t[-1]
    start = stop - SWING_SPAN / SWING_TONE
    if start < SWING_START + 5 / SWING_TONE:
        raise DataError(f"{path}: run of {stop:g} s is too short for the swing fit")
    grid = np.linspace(start, stop, SWING_SPAN * 400, endpoint=False)
    rest_window = (t > SWING_START - 0.5e-3) & (t < SWING_START)
    if np.count_nonzero(rest_window) < 2:
        raise DataError(f"{path}: no points before the sine starts")
    rest = float(np.mean(out[rest_window]))
    x = reference_sine(grid, SWING_PEAK, SWING_TONE, SWING_START, h_tone)
    y = np.interp(grid, t, out) - rest
    try:
        return fit_swing(x, y)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def _distortion(folder, range_name, lower):
    path = os.path.join(folder, f"distortion_{range_name}.txt")
    table = read_columns(path, ["time", "v(out)"])
    try:
        return fit_distortion(table["time"], table["v(out)"], TONE, lower)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


# ------------------------------------------------------------------ main

def command_inputs():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", netlist)):
        if not value:
            raise DataError(f"{name} is not set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise DataError(f"{path}: missing")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise DataError("SIGNOFF_VDD is not set")
    return folder, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "corner")


def main():
    folder, header, netlist, vdd, corner = command_inputs()

    # transistor runs
    transistor = os.path.join(folder, "transistor")
    swing = os.path.join(folder, "swing")
    run_deck(f"{DECKS}/transistor.sp", transistor, f"model fit, transistors, {corner}",
             (header, netlist))
    run_deck(f"{DECKS}/swing.sp", swing, f"model fit, swing, {corner}", (header, netlist))
    distortion = os.path.join(folder, "distortion")
    run_deck(f"{DECKS}/distortion.sp", distortion, f"model fit, distortion, {corner}",
             (header, netlist))

    parameters, figures = {}, {}
    for range_name in RANGES:
        band_path = os.path.join(transistor, f"band_{range_name}.txt")
        band = read_columns(band_path, ["frequency", "v(out)"], ["v(out)"])
        try:
            fitted = fit_band(band["frequency"], band["v(out)"])
        except DataError as error:
            raise DataError(f"{band_path}: {error}") from None
        h_tone = np.interp(np.log(SWING_TONE), np.log(band["frequency"]), band["v(out)"].real) \
            + 1j * np.interp(np.log(SWING_TONE), np.log(band["frequency"]), band["v(out)"].imag)

        f_spot, density = _spot_density(transistor, range_name)
        fitted.update(fit_noise(f_spot, density))
        fitted["offset"] = read_values(os.path.join(transistor, f"rest_{range_name}.txt"),
                                       ["offset"])["offset"]
        fitted.update(_swing(swing, range_name, h_tone))
        fitted.update(_distortion(distortion, range_name, fitted["lower"]))

        for name in PARAMETERS:
            parameters[f"{name}_{range_name}"] = fitted[name]
        figures[f"band_fit_error_{range_name}_db"] = fitted["band_fit_error_db"]
        figures[f"swing_fit_error_{range_name}_mv"] = fitted["swing_fit_error_mv"]
        figures[f"swing_shift_{range_name}_mv"] = fitted["swing_shift_mv"]
        figures[f"hd2_200hz_{range_name}_pct"] = fitted["hd2_pct"]
        figures[f"hd3_200hz_{range_name}_pct"] = fitted["hd3_pct"]
        figures[f"hd2_200hz_{range_name}_deg"] = fitted["hd2_deg"]
        figures[f"hd3_200hz_{range_name}_deg"] = fitted["hd3_deg"]
    write_parameters(os.path.join(folder, "parameters.txt"), dict(parameters, vdd=vdd))

    # model runs
    model = os.path.join(folder, "model")
    os.makedirs(model, exist_ok=True)
    with open(os.path.join(model, "parameters.inc"), "w") as handle:
        handle.write(model_card(parameters, vdd))
    run_deck(f"{DECKS}/model.sp", model, f"model, {corner}", osdi=OSDI)

    for range_name in RANGES:
        transistor_noise = range_noise(os.path.join(transistor, f"noise_{range_name}.txt"),
                                       os.path.join(transistor, f"gain_{range_name}.txt"))
        model_noise = range_noise(os.path.join(model, f"model_noise_{range_name}.txt"),
                                  os.path.join(model, f"model_gain_{range_name}.txt"))
        band_path = os.path.join(model, f"model_band_{range_name}.txt")
        band = read_columns(band_path, ["frequency", "v(out)"], ["v(out)"])
        try:
            f_low, f_high = band_corners(band["frequency"], band["v(out)"])
            gain = gain_db_at(band["frequency"], band["v(out)"])
        except DataError as error:
            raise DataError(f"{band_path}: {error}") from None

        figures[f"transistor_noise_{range_name}_uv"] = transistor_noise * 1e6
        figures[f"model_noise_{range_name}_uv"] = model_noise * 1e6
        figures[f"noise_error_{range_name}_pct"] = \
            abs(model_noise / transistor_noise - 1) * 100
        figures[f"model_gain_{range_name}_db"] = gain
        figures[f"model_fl_{range_name}_hz"] = f_low
        figures[f"model_fh_{range_name}_khz"] = f_high / 1e3

    figures.update(display_parameters(parameters))
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
