# ------------------------------------------------------------------
# connect.py   channel k's artefact while the monitor connects
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir

CASES   = ("common", "differential")
RANGES  = ("high",)
GAIN    = 100.0       # channel k's mid-band gain, out over the input
LOGIC   = 1.0         # least supply that counts as powered, V
EARLY   = 1e-6        # baseline and residue are read this long before their edge, s
OUT     = "v(out)"
PRE     = "v(pre)"
CONN    = "v(conn)"
SUPPLY  = "v(vdd)"
SETTLES = ("v(xdut.settle)", "v(xmon.settle)")
PINS    = (("v(mon_p)", "v(inp10)"), ("v(mon_n)", "v(inn10)"))
COLUMNS = (["time", OUT, PRE, CONN, SUPPLY] + [name for pair in PINS for name in pair]
           + list(SETTLES))


# ------------------------------------------------------------------ edges

def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for index in starts:
        v0, v1 = v[index], v[index + 1]
        times.append(t[index] + (threshold - v0) / (v1 - v0) * (t[index + 1] - t[index]))
    return times


def sequence_edges(t, pre, conn, vdd):
    """pre's rise and the first rise of conn after it."""
    if not vdd > LOGIC:
        raise DataError(f"supply at {vdd:.3g} V, below {LOGIC:g} V")
    pre_rises = rising_edges(t, pre, vdd / 2)
    if len(pre_rises) != 1:
        raise DataError(f"pre rises {len(pre_rises)} times, expected once")
    pre_rise = pre_rises[0]
    conn_rises = [time for time in rising_edges(t, conn, vdd / 2) if time > pre_rise]
    if not conn_rises:
        raise DataError("conn does not rise after pre")
    conn_rise = conn_rises[0]
    if pre[-1] > vdd / 2 or np.interp(conn_rise + EARLY, t, pre) > vdd / 2:
        raise DataError("pre is still high when conn rises")
    return pre_rise, conn_rise


# ------------------------------------------------------------------ figures

def artefact(t, out, pre_rise, gain=GAIN):
    """Peak deviation of out from its value just before pre rises, over the input."""
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if pre_rise - EARLY <= t[0]:
        raise DataError(f"run starts at {t[0]:g} s, too late for pre's rise at {pre_rise:g} s")
    base = np.interp(pre_rise - EARLY, t, out)
    after = t >= pre_rise
    return float(np.max(np.abs(out[after] - base))) / gain


def residues(table, conn_rise):
    """Monitor input less channel k's pin just before conn rises, each side."""
    t = table["time"]
    return [float(np.interp(conn_rise - EARLY, t, table[mon]) - np.interp(conn_rise - EARLY, t, table[pin]))
            for mon, pin in PINS]


def check_rest(table, pre_rise, vdd):
    """Both settle timers low up to pre's rise, as at the enabled rest point."""
    before = table["time"] <= pre_rise
    for name in SETTLES:
        if np.max(table[name][before]) > vdd / 2:
            raise DataError(f"{name} is high before pre rises, so the run did not "
                            f"start at rest")


def connect_figures(table):
    t = table["time"]
    vdd = float(np.median(table[SUPPLY]))
    pre_rise, conn_rise = sequence_edges(t, table[PRE], table[CONN], vdd)
    check_rest(table, pre_rise, vdd)
    return artefact(t, table[OUT], pre_rise), residues(table, conn_rise)


def main():
    folder = signoff_dir()
    figures = {}
    worst_artefact = 0.0
    worst_residue = 0.0
    for range_name in RANGES:
        for case in CASES:
            path = os.path.join(folder, f"connect_{case}_{range_name}.txt")
            table = read_columns(path, COLUMNS)
            try:
                peak, (residue_p, residue_n) = connect_figures(table)
            except DataError as error:
                raise DataError(f"{path}: {error}") from None
            residue = max(residue_p, residue_n, key=abs)
            figures[f"connect_artefact_{case}_{range_name}_uv"] = peak * 1e6
            figures[f"connect_residue_{case}_{range_name}_mv"] = residue * 1e3
            worst_artefact = max(worst_artefact, peak)
            worst_residue = max(worst_residue, abs(residue))
    figures["connect_artefact_uv"] = worst_artefact * 1e6
    figures["connect_residue_mv"] = worst_residue * 1e3
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
