# ------------------------------------------------------------------
# test_connect.py   connect artefact and residue on known traces
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from petalyn.connect import (CASES, RANGES, artefact, connect_figures, residues, rising_edges,
                             sequence_edges)
from petalyn.data import DataError

VDD       = 1.8
LEVEL     = 1.2
PIN       = 0.85
PRE_RISE  = 1.53e-3
CONN_RISE = 2.507e-3
RUN       = 6.5e-3
EDGE      = 20e-9


def time_axis():
    # Fine steps near the edges, like a transient
    # Rounded to 1 ps, so that no two rows print alike
    t = np.concatenate((np.linspace(0, RUN, 6501),
                        np.linspace(PRE_RISE - 5e-6, PRE_RISE + 5e-6, 101),
                        np.linspace(CONN_RISE - 5e-6, CONN_RISE + 50e-6, 551)))
    return np.unique(np.round(t, 12))


def logic(t, rises, falls=(), start=0.0):
    level = np.full_like(t, start)
    for edge_time in sorted([(time, 1.0) for time in rises] + [(time, 0.0) for time in falls]):
        time, value = edge_time
        ramp = np.clip((t - time) / EDGE + 0.5, 0, 1)
        level = level + (value - level) * ramp
    return VDD * level


def bump(t, height, start=CONN_RISE, tau=20e-6):
    after = t > start
    shape = np.where(after, (t - start) / tau * np.exp(1 - (t - start) / tau), 0.0)
    return height * shape


def table(t, out, residue_p=0.0, residue_n=0.0):
    mon_p = np.where(t < CONN_RISE, PIN + residue_p, PIN)
    mon_n = np.where(t < CONN_RISE, PIN + residue_n, PIN)
    return {"time": t, "v(out)": out,
            "v(pre)": logic(t, [PRE_RISE], [CONN_RISE]),
            "v(conn)": logic(t, [CONN_RISE], [1.5e-3], start=1.0),
            "v(vdd)": VDD + 0 * t,
            "v(mon_p)": mon_p, "v(inp10)": PIN + 0 * t,
            "v(mon_n)": mon_n, "v(inn10)": PIN + 0 * t,
            "v(xdut.settle)": 0 * t, "v(xmon.settle)": 0 * t}


# ------------------------------------------------------------------ edges

def test_rising_edges_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.8, 0.0, 1.8])
    assert rising_edges(t, v, 0.9) == pytest.approx([1.5, 3.5])


def test_conn_rise_after_pre_not_the_first_high():
    t = time_axis()
    columns = table(t, LEVEL + 0 * t)
    pre_rise, conn_rise = sequence_edges(t, columns["v(pre)"], columns["v(conn)"], VDD)
    assert pre_rise == pytest.approx(PRE_RISE, abs=1e-8)
    assert conn_rise == pytest.approx(CONN_RISE, abs=1e-8)


def test_pre_twice_is_an_error():
    t = time_axis()
    pre = logic(t, [1e-3, PRE_RISE], [1.2e-3, CONN_RISE])
    with pytest.raises(DataError, match="pre rises 2 times"):
        sequence_edges(t, pre, logic(t, [CONN_RISE]), VDD)


def test_conn_before_pre_is_an_error():
    t = time_axis()
    with pytest.raises(DataError, match="conn does not rise after pre"):
        sequence_edges(t, logic(t, [PRE_RISE], [CONN_RISE]), logic(t, [1e-3]), VDD)


def test_pre_left_high_is_an_error():
    t = time_axis()
    with pytest.raises(DataError, match="pre is still high"):
        sequence_edges(t, logic(t, [PRE_RISE]), logic(t, [CONN_RISE]), VDD)


# ------------------------------------------------------------------ artefact

@pytest.mark.parametrize("height", [300e-6, -500e-6])
def test_known_bump_over_gain(height):
    t = time_axis()
    assert artefact(t, LEVEL + bump(t, height), PRE_RISE) == pytest.approx(abs(height) / 100,
                                                                           rel=1e-3)


def test_drift_before_pre_is_not_counted():
    t = time_axis()
    out = LEVEL + np.where(t > 1e-3, 2e-3, 0.0) + bump(t, 100e-6)
    assert artefact(t, out, PRE_RISE) == pytest.approx(1e-6, rel=1e-3)


def test_deviation_during_pre_is_counted():
    t = time_axis()
    out = LEVEL + bump(t, -400e-6, start=PRE_RISE) + bump(t, 100e-6)
    assert artefact(t, out, PRE_RISE) == pytest.approx(4e-6, rel=1e-3)


def test_run_starting_after_pre_is_an_error():
    t = time_axis()
    with pytest.raises(DataError, match="too late"):
        artefact(t + PRE_RISE, LEVEL + 0 * t, PRE_RISE)


# ------------------------------------------------------------------ residue

@pytest.mark.parametrize("residue_p, residue_n", [(0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)])
def test_residue_each_side_with_sign(residue_p, residue_n):
    t = time_axis()
    columns = table(t, LEVEL + 0 * t, residue_p, residue_n)
    assert residues(columns, CONN_RISE) == pytest.approx([residue_p, residue_n], abs=1e-9)
    peak, found = connect_figures(columns)
    assert peak == 0
    assert found == pytest.approx([residue_p, residue_n], abs=1e-9)


@pytest.mark.parametrize("name", ["v(xdut.settle)", "v(xmon.settle)"])
def test_settle_high_before_pre_is_an_error(name):
    t = time_axis()
    columns = table(t, LEVEL + 0 * t)
    columns[name] = logic(t, [], [0.4e-3], start=1.0)
    with pytest.raises(DataError, match=re.escape(f"{name} is high before pre rises")):
        connect_figures(columns)


def test_settle_high_after_pre_is_allowed():
    t = time_axis()
    columns = table(t, LEVEL + 0 * t)
    columns["v(xmon.settle)"] = logic(t, [CONN_RISE + 1e-3], [CONN_RISE + 1.5e-3])
    assert connect_figures(columns)[0] == 0


# ------------------------------------------------------------------ main

def write_runs(write_table, folder, artefacts=(2e-6, 4e-6), residues_p=(0.1e-3, -0.3e-3)):
    t = time_axis()
    for index, case in enumerate(CASES):
        out = LEVEL + bump(t, artefacts[index] * 100)
        columns = table(t, out, residues_p[index], -residues_p[index] / 2)
        write_table(folder / f"connect_{case}_{RANGES[0]}.txt", columns)


# Unequal values in both orders, so the worst is taken from either case
@pytest.mark.parametrize("artefacts, residues_p", [((2e-6, 4e-6), (0.1e-3, -0.3e-3)),
                                                   ((4e-6, 2e-6), (-0.3e-3, 0.1e-3))])
def test_main(tmp_path, write_table, run_module, figures, artefacts, residues_p):
    write_runs(write_table, tmp_path, artefacts, residues_p)
    result = run_module("connect", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    for index, case in enumerate(CASES):
        assert printed[f"connect_artefact_{case}_high_uv"] == \
            pytest.approx(artefacts[index] * 1e6, rel=1e-3)
        assert printed[f"connect_residue_{case}_high_mv"] == \
            pytest.approx(residues_p[index] * 1e3, rel=1e-3)
    assert printed["connect_artefact_uv"] == pytest.approx(4.0, rel=1e-3)
    assert printed["connect_residue_mv"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("name", ["connect_common_high.txt", "connect_differential_high.txt"])
def test_main_missing_file(tmp_path, write_table, run_module, name):
    write_runs(write_table, tmp_path)
    (tmp_path / name).unlink()
    result = run_module("connect", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{name}: cannot read" in result.stderr


HEADER = (" time v(out) v(pre) v(conn) v(vdd) v(mon_p) v(inp10) v(mon_n) v(inn10)"
          " v(xdut.settle) v(xmon.settle)")


@pytest.mark.parametrize("name, text, problem", [
    ("connect_common_high.txt", "", "empty file"),
    ("connect_common_high.txt", f"{HEADER}\n 0 1 0 0 1.8 1 1 1 1 0 0\n 1e-3 1 x 0 1.8 1 1 1 1 0 0\n",
     "non-numeric"),
    ("connect_differential_high.txt", " time v(out) v(pre) v(conn) v(vdd) v(mon_p) v(inp10)\n"
     " 0 1 0 0 1.8 1 1\n 1e-3 1 0 0 1.8 1 1\n", "missing column v(mon_n)"),
    ("connect_differential_high.txt", f"{HEADER}\n 0 1 0 0 1.8 1 1 1 1 0 0\n 1e-3 1 0 0 1.8 1 1 1 1 0 0\n",
     "pre rises 0 times"),
])
def test_main_garbled_file(tmp_path, write_table, run_module, name, text, problem):
    write_runs(write_table, tmp_path)
    (tmp_path / name).write_text(text)
    result = run_module("connect", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert name in result.stderr and problem in result.stderr
