# ------------------------------------------------------------------
# visit.py   one monitor visit: logic against the estimator model
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from petalyn import estimator
from petalyn.data import DataError, read_table, read_values

CLOCK = 1 / 32768.0
GAIN    = 100.0                # channel k, out per differential input
SETTLED = 1.5e-3               # channel k's settle pulse after en has ended


# ---------------------------------------------------------------- inputs

VISIT = ("count_up", "count_down", "samples", "floor_uv", "vdd")
SWEEP = ("count_up", "count_down", "samples", "vdd")


def read_run(folder, name, columns):
    """A run's table with v(...) names bare, holding every column asked for."""
    path = folder / name
    table = {column[2:-1] if column.startswith("v(") else column: values
             for column, values in read_table(path).items()}
    for column in columns:
        if column not in table:
            raise DataError(f"{path}: no {column} column")
    return table


def logic_level(values, vdd, name, path, time=None, longest=2e-6):
    """Logic levels of a line; a stay between the rails longer than an edge is a fault."""
    high, low = values > 0.7 * vdd, values < 0.3 * vdd
    between = ~(high | low)
    if time is not None and np.any(between):
        index = np.nonzero(between)[0]
        breaks = np.nonzero(np.diff(index) > 1)[0]
        for first, last in zip(np.r_[index[0], index[breaks + 1]], np.r_[index[breaks], index[-1]]):
            start = time[max(first - 1, 0)]
            stop = time[min(last + 1, len(time) - 1)]
            if stop - start > longest:
                raise DataError(f"{path}: {name} sits between the rails for {1e6 * (stop - start):.1f} us "
                                f"from {1e3 * start:.4f} ms")
    return values > 0.5 * vdd


def falling_edges(time, level):
    index = np.nonzero(level[:-1] & ~level[1:])[0] + 1
    return time[index]


def value_at(time, level, at):
    return level[np.searchsorted(time, at, side="right") - 1]


# ---------------------------------------------------------------- visit

def decisions(table, vdd, path):
    """(swap, tneg, dec) at each strobe, read half a clock after strobe falls, and the falls."""
    time = table["time"]
    strobe = logic_level(table["strobe"], vdd, "strobe", path, time)
    rises = np.nonzero(~strobe[:-1] & strobe[1:])[0]
    if len(rises) == 0:
        raise DataError(f"{path}: strobe never rises")

    # The phase lines are read from the first strobe on.  The comparator's
    # output means nothing before its first decision, which resolves from
    # wherever the latch started and must be valid when strobe falls.
    falls = np.nonzero(strobe[:-1] & ~strobe[1:])[0] + 1
    if len(falls) == 0:
        raise DataError(f"{path}: strobe never falls")
    levels = {}
    for name, first in (("swap", rises[0]), ("tneg", rises[0]), ("dec", falls[0])):
        levels[name] = np.zeros(len(time), dtype=bool)
        levels[name][first:] = logic_level(table[name][first:], vdd, name, path, time[first:])
    edges = time[falls]
    at = edges + CLOCK / 2
    at = at[at <= time[-1]]
    found = np.array([value_at(time, levels[name], at) for name in ("swap", "tneg", "dec")]).T
    return found, edges


def readback(table, vdd, prefix, path, row=-1):
    bits = sorted((name for name in table if name.startswith(prefix) and name[len(prefix):].isdigit()),
                  key=lambda name: int(name[len(prefix):]))
    if not bits:
        raise DataError(f"{path}: no {prefix}N columns")
    value = 0
    for name in bits:
        level = logic_level(table[name][row:][:1], vdd, name, path)[0]
        value |= int(level) << int(name[len(prefix):])
    return value


def analyse(table, config, path, model_path=None):
    vdd = config["vdd"]
    samples = int(config["samples"])
    found, edges = decisions(table, vdd, path)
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

    # Channel k referred to its input, floor and field included, from
    # SETTLED on (its own enable is still settling before then) to the
    # visit's last sample.
    time = table["time"]
    window = (time >= SETTLED) & (time <= edges[samples - 1])
    if not np.any(window):
        raise DataError(f"{path}: no rows between {SETTLED * 1e3:g} ms and the last sample")
    out = table["out"][window]
    figures["channel_excursion_uv"] = float(np.max(np.abs(out - np.median(out)))) / GAIN * 1e6
    return figures


def analyse_sweep(table, config, path):
    """Each visit of a sweep: the count read back and the range bit against the model."""
    vdd = config["vdd"]
    samples = int(config["samples"])
    time = table["time"]
    found = decisions(table, vdd, path)[0].astype(bool)
    if len(found) < 16 * samples:
        raise DataError(f"{path}: {len(found)} strobes, a sweep needs {16 * samples}")

    conn = logic_level(table["conn"], vdd, "conn", path, time)
    ends = falling_edges(time, conn)
    if len(ends) < 16:
        raise DataError(f"{path}: conn falls {len(ends)} times, a sweep needs 16")

    figures = {}
    disagreements = 0
    for channel in range(16):
        swap, tneg, dec = found[channel * samples:(channel + 1) * samples].T
        count_model = int(np.sum(dec ^ tneg))
        decision_model = estimator.decide(count_model, config["count_up"], config["count_down"], 1)
        at = ends[channel] + 2 * CLOCK
        row = min(np.searchsorted(time, at), len(time) - 1)
        count_logic = readback(table, vdd, "count", path, row)
        decision_logic = int(logic_level(table[f"range{channel}"][-1:], vdd, f"range{channel}", path)[0])
        figures[f"count_{channel}"] = count_logic
        figures[f"decision_{channel}"] = decision_logic
        disagreements += int(count_logic != count_model) + int(decision_logic != decision_model)
    figures["sweep_disagreements"] = disagreements
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        if argv and argv[0] == "sweep":
            config = read_values(folder / "sweep_config.txt", SWEEP)
            columns = ["strobe", "swap", "tneg", "dec", "conn"] + [f"range{k}" for k in range(16)] \
                + [f"count{k}" for k in range(14)]
            figures = analyse_sweep(read_run(folder, "sweep.txt", columns), config, folder / "sweep.txt")
        else:
            model_path = Path(argv[0].replace("{corner}", corner)) if argv else None
            config = read_values(folder / "visit_config.txt", VISIT)
            table = read_run(folder, "visit.txt", ("strobe", "swap", "tneg", "dec", "range0", "out"))
            figures = analyse(table, config, folder / "visit.txt", model_path)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
