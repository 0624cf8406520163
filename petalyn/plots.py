# ------------------------------------------------------------------
# plots.py   datasheet plot of the spike run
# ------------------------------------------------------------------

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from petalyn.data import DataError, read_columns, run_main
from petalyn.spike import DEFAULT_SPIKE, WINDOWS, adc_samples
from petalyn.spikegen import read_pwl

SPIKE_AT = {"high": 13.5e-3, "low": 43.5e-3}
HALF_SPAN = 1.2e-3


def spike_plot(folder, output):
    path, times, values = adc_samples(folder)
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


def main():
    if len(sys.argv) != 3:
        raise DataError("usage: python3 -m petalyn.plots RUN_FOLDER OUTPUT.png")
    spike_plot(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    run_main(main)
