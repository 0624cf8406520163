# ------------------------------------------------------------------
# plots.py   datasheet plots from the tt runs
# ------------------------------------------------------------------

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from petalyn.data import DataError, read_columns, run_main
from petalyn.enable import OUT1, SETTLE
from petalyn.model import RANGES, input_density
from petalyn.rangechange import FALL_AT, RISE_AT
from petalyn.spike import DEFAULT_SPIKE, WINDOWS, adc_samples
from petalyn.spikegen import read_pwl

ESTIMATE_VISITS = 120

SPIKE_AT = {"high": 13.5e-3, "low": 43.5e-3}
HALF_SPAN = 1.2e-3


def spike_plot(folder, output):
    path, times, values, _ = adc_samples(folder)
    t_in, x_in = read_pwl(DEFAULT_SPIKE)
    adc = read_columns(f"{folder}/adc.txt", ["time", "v(xdut.settle)"])

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for axis, (name, centre) in zip(axes, SPIKE_AT.items()):
        start, stop = WINDOWS[name]
        inside = (times >= start) & (times <= stop)
        baseline = np.median(values[inside])
        near = np.abs(times - centre) < HALF_SPAN
        fine = np.abs(t_in - centre) < HALF_SPAN
        axis.plot((t_in[fine] - centre) * 1e3, x_in[fine] * 1e6 * 100 * 1e-3, label="input x 100")
        axis.plot((times[near] - centre) * 1e3, (values[near] - baseline) * 1e3, "o",
                  markersize=3, label="ADC samples")
        axis.set_title(f"{name} range")
        axis.set_xlabel("time (ms)")
        axis.set_ylabel("mV")
        axis.legend(fontsize=7)

    edge = (adc["time"] > 23.5e-3) & (adc["time"] < 25.5e-3)
    axes[2].plot((adc["time"][edge] - 24e-3) * 1e3, adc["v(xdut.settle)"][edge])
    axes[2].set_title("settle across the range edge")
    axes[2].set_xlabel("time from range edge (ms)")
    axes[2].set_ylabel("V")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def gain_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for range_name in RANGES:
        table = read_columns(os.path.join(folder, f"ac_{range_name}.txt"),
                             ["frequency", "v(out)"], ["v(out)"])
        axis.semilogx(table["frequency"], 20 * np.log10(np.abs(table["v(out)"])),
                      label=f"{range_name} range")
    axis.set_xlim(1, 1e6)
    axis.set_ylim(0, 45)
    _finish(figure, axis, "gain, inputs to out (dB)", output)


def _finish(figure, axis, label, output):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def noise_plot(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    colours = {"high": "tab:blue", "low": "tab:orange"}
    for range_name in RANGES:
        f, density = input_density(
            os.path.join(folder, "transistor", f"noise_{range_name}.txt"),
            os.path.join(folder, "transistor", f"gain_{range_name}.txt"), "v(out)")
        axis.loglog(f, density * 1e9, color=colours[range_name],
                    label=f"{range_name} range, transistors")
        f, density = input_density(
            os.path.join(folder, "model", f"model_noise_{range_name}.txt"),
            os.path.join(folder, "model", f"model_gain_{range_name}.txt"), "v(out)")
        axis.loglog(f, density * 1e9, "--", color=colours[range_name],
                    label=f"{range_name} range, model")
        f, density = input_density(
            os.path.join(folder, "transistor", f"spot_noise_{range_name}.txt"),
            os.path.join(folder, "transistor", f"spot_gain_{range_name}.txt"), "v(out1)")
        axis.loglog(f, density * 1e9, "o", color=colours[range_name], markersize=4,
                    label=f"{range_name} range, first-stage spots")
    _finish(figure, axis, "input-referred noise (nV/rtHz)", output)


def range_plot(folder, output):
    table = read_columns(os.path.join(folder, "range.txt"), ["time", "v(out)", OUT1, SETTLE])
    t = table["time"]
    stop = 2 * RISE_AT - FALL_AT
    if t[-1] < stop * (1 - 1e-6):
        raise DataError(f"{folder}/range.txt: run ends at {t[-1]:g} s, before {stop:g} s")

    # Each trace against its final mean in the range that the edge selects
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.2), sharex=True, sharey="row")
    for column, (edge, end, title) in enumerate(((FALL_AT, RISE_AT, "range falls"),
                                                 (RISE_AT, stop, "range rises"))):
        inside = (t >= edge - 0.2e-3) & (t < edge + 1e-3)
        final = (t >= end - 1e-3) & (t < end)
        since = (t[inside] - edge) * 1e3
        for name, label in (("v(out)", "out"), (OUT1, "out1")):
            level = np.mean(table[name][final])
            axes[0, column].plot(since, (table[name][inside] - level) * 1e3, label=label)
        axes[1, column].plot(since, table[SETTLE][inside], color="tab:green")
        for level in (-10, 10):
            axes[0, column].axhline(level, color="grey", linewidth=0.5, linestyle="--")
        axes[0, column].set_title(f"{title} (dashed: 10 mV band)", fontsize=9)
        axes[1, column].set_xlabel("time from the edge (ms)")
        for axis in axes[:, column]:
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("from final mean (mV)")
    axes[0, 0].legend(fontsize=8)
    axes[1, 0].set_ylabel("settle (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def estimate_plot(path_file, output):
    from petalyn import estimator

    path = estimator.read_path(path_file)
    ratios = np.geomspace(0.3, 3.0, 13)
    means, lows, highs = [], [], []
    for index, ratio in enumerate(ratios):
        floor = ratio * estimator.FLOOR_THRESHOLD
        found = estimator.counts(path, estimator.Electrode(floor), ESTIMATE_VISITS, 4096, estimator.SEED + index, 2e-3, 2e-3)
        estimate = estimator.estimate_floor(found, 4096, path) * 1e6
        means.append(np.mean(estimate))
        lows.append(np.mean(estimate) - 2 * np.std(estimate))
        highs.append(np.mean(estimate) + 2 * np.std(estimate))

    floors = ratios * estimator.FLOOR_THRESHOLD * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(floors, floors, "k:", linewidth=0.8, label="true floor")
    axis.fill_between(floors, lows, highs, alpha=0.3, label="mean +/- 2 sigma")
    axis.plot(floors, means, "o-", markersize=3, label="estimate, mean")
    for ratio, style in ((1 - estimator.HYSTERESIS, "--"), (1 + estimator.HYSTERESIS, "--")):
        axis.axhline(ratio * estimator.FLOOR_THRESHOLD * 1e6, color="grey", linestyle=style, linewidth=0.8)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("electrode floor, 300 Hz to 5 kHz (uV rms)")
    axis.set_ylabel("estimate (uV rms)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


PLOTS = {"spike": spike_plot, "gain": gain_plot, "noise": noise_plot, "range": range_plot,
         "estimate": estimate_plot}


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise DataError(f"usage: python3 -m petalyn.plots {{{'|'.join(PLOTS)}}} "
                        "RUN_FOLDER_OR_PATH_FILE OUTPUT.png")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    run_main(main)
