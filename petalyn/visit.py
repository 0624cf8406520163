# ------------------------------------------------------------------
# visit.py   one monitor visit: logic against the estimator model
# ------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from petalyn import estimator
from petalyn.data import DataError, read_table, read_text

CLOCK = 1 / 32768.0
GAIN  = 100.0                  # channel k, out per differential input


# ---------------------------------------------------------------- inputs

def read_config(path):
    """'name = value' lines that the deck writes for its post script."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise DataError(f"{path}: line {number} is not 'name = value'") from None
    for name in ("count_up", "count_down", "samples", "floor_uv", "vdd"):
        if name not in values:
            raise DataError(f"{path}: no '{name} = ...' line")
    return values


def logic_level(values, vdd, name, path):
    high, low = values > 0.7 * vdd, values < 0.3 * vdd
    if not np.all(high | low):
        index = int(np.nonzero(~(high | low))[0][0])
        # A logic line passes mid-rail only on its edges; a level held there
        # is a fault of the bench.
        if index + 1 < len(values) and not (high[index + 1] or low[index + 1]):
            raise DataError(f"{path}: {name} sits between the rails at row {index + 1}")
    return values > 0.5 * vdd


def falling_edges(time, level):
    index = np.nonzero(level[:-1] & ~level[1:])[0] + 1
    return time[index]


def value_at(time, level, at):
    return level[np.searchsorted(time, at, side="right") - 1]


# ---------------------------------------------------------------- visit

def decisions(table, vdd, path):
    """(swap, tneg, dec) at each strobe, read half a clock after strobe falls."""
    time = table["time"]
    levels = {name: logic_level(table[name], vdd, name, path) for name in ("strobe", "swap", "tneg", "dec")}
    edges = falling_edges(time, levels["strobe"])
    if len(edges) == 0:
        raise DataError(f"{path}: strobe never falls")
    at = edges + CLOCK / 2
    at = at[at <= time[-1]]
    return np.array([[value_at(time, levels[name], at) for name in ("swap", "tneg", "dec")]]).reshape(3, -1).T


def readback(table, vdd, prefix, path):
    bits = sorted((name for name in table if name.startswith(prefix) and name[len(prefix):].isdigit()),
                  key=lambda name: int(name[len(prefix):]))
    if not bits:
        raise DataError(f"{path}: no {prefix}N columns")
    value = 0
    for name in bits:
        level = logic_level(table[name][-1:], vdd, name, path)[0]
        value |= int(level) << int(name[len(prefix):])
    return value


def analyse(table, config, path, model_path=None):
    vdd = config["vdd"]
    samples = int(config["samples"])
    found = decisions(table, vdd, path)
    if len(found) < samples:
        raise DataError(f"{path}: {len(found)} strobes, the visit needs {samples}")
    found = found[:samples].astype(bool)

    swap, tneg, dec = found.T
    expected_swap = np.isin(np.arange(samples) % 4, (1, 3))
    expected_tneg = np.isin(np.arange(samples) % 4, (1, 2))
    phase_errors = int(np.sum(swap != expected_swap) + np.sum(tneg != expected_tneg))

    count_model = int(np.sum(dec ^ tneg))
    decision_model = estimator.decide(count_model, config["count_up"], config["count_down"], 1)
    count_logic = readback(table, vdd, "count", path)
    decision_logic = int(logic_level(table["range0"][-1:], vdd, "range0", path)[0])

    figures = {
        "count_logic": count_logic,
        "count_model": count_model,
        "decision_logic": decision_logic,
        "decision_model": decision_model,
        "disagreements": int(count_logic != count_model) + int(decision_logic != decision_model) + phase_errors,
    }
    if model_path is not None:
        model = estimator.read_path(model_path)
        rms = model.comparator_rms(config["floor_uv"] * 1e-6)
        figures["count_expected"] = samples * estimator.beyond_fraction(rms, model.threshold)

    # channel k referred to its input, floor and field included
    out = table["out"]
    figures["channel_excursion_uv"] = float(np.max(np.abs(out - np.median(out)))) / GAIN * 1e6
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    model_path = Path(argv[0].replace("{corner}", corner)) if argv else None
    try:
        config = read_config(folder / "visit_config.txt")
        table = {name[2:-1] if name.startswith("v(") else name: values
                 for name, values in read_table(folder / "visit.txt").items()}
        for name in ("strobe", "swap", "tneg", "dec", "range0", "out"):
            if name not in table:
                raise DataError(f"{folder / 'visit.txt'}: no {name} column")
        figures = analyse(table, config, folder / "visit.txt", model_path)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
