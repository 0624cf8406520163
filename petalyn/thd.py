# ------------------------------------------------------------------
# thd.py   model parameters and THD against amplitude, per corner
# ------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from petalyn import model
from petalyn.data import (DataError, print_figures, read_columns, read_text, read_values,
                          read_values_csv, run_main)
from petalyn.docs import replace_block, rst_table
from petalyn.linearity import RUN, TONES, harmonic_amplitudes, read_run, thd_pct

CORNERS     = ("tt", "ss_cold", "ff_hot")
AMPLITUDES  = (10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 300e-6, 500e-6, 1e-3, 2e-3, 3e-3, 5e-3,
               10e-3)
ROW_PEAK    = 1e-3           # the amplitude of the transistor THD rows
SWEEP_PEAKS = (0.3e-3, 3e-3, 10e-3)
LINEARITY   = "benches/linearity.sp"
FLOOR       = 1e-5           # least fundamental at out, V
SHOWN_FLOOR = 1e-4           # %, above the integration error of the model runs
WORKERS     = 4
DECK        = "benches/model/thd.sp"


# ------------------------------------------------------------------ inputs

def read_row_values(path, corner, names):
    rows = read_values_csv(path)
    found = {name: value for name in names if name in rows
             for where, sample, value in rows[name]["values"] if where == corner and not sample}
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)} at {corner}")
    return found


def transistor_thd(folder, corner):
    names = [f"thd_{tone}_{range_name}" for tone in TONES for range_name in model.RANGES]
    path = os.path.join(folder, f"linearity_{corner}", "spec", "values.csv")
    rows = read_row_values(path, corner, names)

    # harmonics as the linearity post script printed them
    names = [f"hd{order}_{tone}_{range_name}_pct" for order in (2, 3) for tone in TONES
             for range_name in model.RANGES]
    path = os.path.join(folder, f"linearity_{corner}", "spec", "linearity", corner, "post.log")
    rows.update(read_values(path, names))

    # the other amplitudes, from the sweep
    names = [f"thd_{tone}_{range_name}_{peak_name(peak)}_pct" for tone in TONES
             for range_name in model.RANGES for peak in SWEEP_PEAKS]
    path = os.path.join(folder, f"sweep_{corner}", "spec", "linearity_sweep", corner,
                        "command.log")
    rows.update(read_values(path, names))
    return rows


def transistor_value(transistors, tone, range_name, peak):
    if peak == ROW_PEAK:
        return transistors[f"thd_{tone}_{range_name}"]
    return transistors[f"thd_{tone}_{range_name}_{peak_name(peak)}_pct"]


def _model_folder(folder, corner):
    return os.path.join(folder, f"model_{corner}", "spec", "model", corner)


def model_parameters(folder, corner):
    path = os.path.join(_model_folder(folder, corner), "parameters.txt")
    parameters = model.read_parameters(path)
    if "vdd" not in parameters:
        raise DataError(f"{path}: missing vdd")
    return parameters


def model_figures(folder, corner):
    names = [f"{kind}_{range_name}_uv" for kind in ("transistor_noise", "model_noise")
             for range_name in model.RANGES]
    figures = read_values(os.path.join(_model_folder(folder, corner), "command.log"), names)
    return figures


# ------------------------------------------------------------------ transistor runs

def peak_name(peak):
    return f"{round(peak * 1e6)}uv"


def linearity_deck(text, peak):
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DataError(f"{LINEARITY}: no .end line")
    lines.insert(ends[-1], f".param thd_peak = {peak:.6g}")
    return "\n".join(lines) + "\n"


def transistor_run(folder, header, netlist, corner, peak):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "linearity.sp")
    with open(deck, "w") as handle:
        handle.write(linearity_deck(read_text(LINEARITY), peak))
    model.run_deck(deck, folder, f"THD sweep, transistors, {corner}, {peak:g} V peak",
                   (header, netlist))

    figures = {}
    for tone, frequency in TONES.items():
        for range_name in model.RANGES:
            path = os.path.join(folder, f"linearity_{tone}_{range_name}.txt")
            table = read_run(path)
            try:
                value = thd_pct(harmonic_amplitudes(table["time"], table["v(out)"], frequency))
            except DataError as error:
                raise DataError(f"{path}: {error}") from None
            figures[f"thd_{tone}_{range_name}_{peak_name(peak)}_pct"] = value
    return figures


def transistor_sweep():
    folder, header, netlist, _, corner = model.command_inputs()
    with ThreadPoolExecutor(len(SWEEP_PEAKS)) as pool:
        jobs = [pool.submit(transistor_run, os.path.join(folder, peak_name(peak)), header,
                            netlist, corner, peak) for peak in SWEEP_PEAKS]
    figures = {}
    for job in jobs:
        figures.update(job.result())
    print_figures(figures)


# ------------------------------------------------------------------ model runs

def sine_thd(path, frequency):
    table = read_columns(path, ["time", "v(out)"])
    if table["time"][-1] < RUN * (1 - 1e-6):
        raise DataError(f"{path}: run ends at {table['time'][-1]:g} s, short of {RUN:g} s")
    try:
        return thd_pct(harmonic_amplitudes(table["time"], table["v(out)"], frequency), FLOOR)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def model_run(folder, parameters, vdd, tone, range_name, peak):
    os.makedirs(folder, exist_ok=True)
    level = vdd if range_name == "high" else 0.0
    card = model.model_card(parameters, vdd)
    card += f".param peak = {peak:.6g}\n.param tone = {TONES[tone]:.6g}\n"
    card += f".param range_level = {level:.6g}\n"
    with open(os.path.join(folder, "parameters.inc"), "w") as handle:
        handle.write(card)
    model.run_deck(DECK, folder, f"model THD, {tone}, {range_name} range, {peak:g} V peak",
                   osdi=model.OSDI)
    return sine_thd(os.path.join(folder, "sine.txt"), TONES[tone])


def sweep(folder, corner):
    parameters = model_parameters(folder, corner)
    jobs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for tone in TONES:
            for range_name in model.RANGES:
                for index, peak in enumerate(AMPLITUDES):
                    run = os.path.join(folder, "runs", corner, f"{tone}_{range_name}_{index:02d}")
                    jobs[tone, range_name, peak] = pool.submit(
                        model_run, run, parameters, parameters["vdd"], tone, range_name, peak)
    return {key: job.result() for key, job in jobs.items()}


# ------------------------------------------------------------------ outputs

PARAMETER_ROWS = [
    ("gain",         "Gain (V/V)",                      "{:.2f}"),
    ("lower",        "Lower pole (Hz)",                 "{:.1f}"),
    ("upper",        "First upper pole (kHz)",          "{:.2f}"),
    ("second",       "Second upper pole (kHz)",         "{:.1f}"),
    ("white",        "White density (nV/rtHz)",         "{:.1f}"),
    ("flicker",      "1/f density at 1 Hz (nV/rtHz)",   "{:.0f}"),
    ("offset",       "Rest level above vref (mV)",      "{:.1f}"),
    ("swing_top",    "Swing above rest (mV)",           "{:.0f}"),
    ("swing_bottom", "Swing below rest (mV)",           "{:.0f}"),
    ("knee",         "Knee",                            "{:.1f}"),
    ("curvature",    "Curvature (1/V)",                 "{:.4f}"),
    ("saturation",   "Pseudo-resistor saturation (mV)", "{:.0f}"),
]


def parameter_table(parameters, figures):
    shown = {corner: model.display_parameters(parameters[corner]) for corner in CORNERS}
    header = ["Parameter"] + [f"{corner}, {range_name}" for corner in CORNERS
                              for range_name in model.RANGES]
    rows = []
    for name, label, form in PARAMETER_ROWS:
        rows.append([label] + [form.format(shown[corner][model.display_name(name, range_name)])
                               for corner in CORNERS for range_name in model.RANGES])
    for kind, label in (("transistor_noise", "Transistor noise (uV rms)"),
                        ("model_noise", "Model noise (uV rms)")):
        rows.append([label] + [f"{figures[corner][f'{kind}_{range_name}_uv']:.3f}"
                               for corner in CORNERS for range_name in model.RANGES])
    return rst_table(header, rows)


def shown_thd(value):
    return f"< {SHOWN_FLOOR:g}" if value < SHOWN_FLOOR else f"{value:.2g}"


def shown_ratio(measured, simulated):
    if simulated < SHOWN_FLOOR:
        return f"> {measured / SHOWN_FLOOR:.0f}"
    return f"{measured / simulated:.2f}"


def write_table(path, results, transistors, parameters, figures):
    columns = [(tone, range_name) for tone in TONES for range_name in model.RANGES]
    names = {"200hz": "200 Hz", "1khz": "1 kHz"}
    header = ["Peak (mV)"] + [f"{names[tone]}, {range_name}" for tone, range_name in columns]
    out = []
    out.append("The parameters fitted by the model testbench at each corner, and its noise "
               "from 300 Hz to 5 kHz against the transistors', are listed below.")
    out += ["", parameter_table(parameters, figures), ""]
    for corner in CORNERS:
        out.append(f"The model's THD in % at {corner}, with the parameters fitted at {corner}, "
                   "is listed below.")
        out.append("")
        rows = [[f"{peak * 1e3:g}"] + [shown_thd(results[corner][tone, range_name, peak])
                                        for tone, range_name in columns]
                for peak in AMPLITUDES]
        out += [rst_table(header, rows), ""]

    out.append(f"The model is set against the transistor rows at {ROW_PEAK * 1e3:g} mV peak "
               "below, in %, with the ratio of the two THD figures.")
    out.append("")
    rows = []
    for corner in CORNERS:
        for tone, range_name in columns:
            simulated = results[corner][tone, range_name, ROW_PEAK]
            measured = transistors[corner][f"thd_{tone}_{range_name}"]
            second = transistors[corner][f"hd2_{tone}_{range_name}_pct"]
            third = transistors[corner][f"hd3_{tone}_{range_name}_pct"]
            rows.append([corner, names[tone], range_name, shown_thd(simulated), f"{measured:.3g}",
                         f"{second:.3g}", f"{third:.3g}", shown_ratio(measured, simulated)])
    out += [rst_table(["Corner", "Tone", "Range", "Model THD", "Transistor THD",
                        "Transistor HD2", "Transistor HD3", "Transistor / model"], rows), ""]

    peaks = sorted(SWEEP_PEAKS + (ROW_PEAK,))
    out.append("Across amplitude the two read as below.  Each cell gives the model's THD in %, "
               "then the transistors'.")
    out.append("")
    rows = []
    for corner in CORNERS:
        for tone, range_name in columns:
            rows.append([corner, names[tone], range_name] + [
                f"{shown_thd(results[corner][tone, range_name, peak])} / "
                f"{transistor_value(transistors[corner], tone, range_name, peak):.3g}"
                for peak in peaks])
    out += [rst_table(["Corner", "Tone", "Range"] + [f"{peak * 1e3:g} mV" for peak in peaks],
                       rows), ""]
    replace_block(path, "model", "\n".join(out))


def write_plot(path, results, transistors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {"high": "tab:blue", "low": "tab:orange"}
    peaks = np.array(AMPLITUDES) * 1e3
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, (tone, frequency) in zip(axes, TONES.items()):
        for corner in CORNERS:
            for range_name in model.RANGES:
                values = [results[corner][tone, range_name, peak] for peak in AMPLITUDES]
                axis.loglog(peaks, values, styles[corner], color=colours[range_name],
                            label=f"model, {range_name}, {corner}")
                measured = sorted(SWEEP_PEAKS + (ROW_PEAK,))
                axis.loglog([peak * 1e3 for peak in measured],
                            [transistor_value(transistors[corner], tone, range_name, peak)
                             for peak in measured],
                            "o", color=colours[range_name], markersize=3)
        axis.set_ylim(SHOWN_FLOOR, 100)
        axis.set_title(f"{frequency:g} Hz (dots: transistors)")
        axis.set_xlabel("input peak, differential (mV)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("THD (%)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    if sys.argv[1:] == ["transistors"]:
        transistor_sweep()
        return
    if len(sys.argv) != 5 or sys.argv[1] != "report":
        raise DataError("usage: python3 -m petalyn.thd transistors, in a signoff command "
                        "bench, or python3 -m petalyn.thd report BUILD_FOLDER DATASHEET.rst "
                        "PLOT.png")
    folder, table, plot = sys.argv[2:]
    transistors = {corner: transistor_thd(folder, corner) for corner in CORNERS}
    parameters = {corner: model_parameters(folder, corner) for corner in CORNERS}
    figures = {corner: model_figures(folder, corner) for corner in CORNERS}
    results = {corner: sweep(folder, corner) for corner in CORNERS}
    write_table(table, results, transistors, parameters, figures)
    write_plot(plot, results, transistors)


if __name__ == "__main__":
    run_main(main)
