# ------------------------------------------------------------------
# test_thd.py   model THD runs and the transistor row reader
# ------------------------------------------------------------------

import numpy as np
import pytest

from petalyn import thd
from petalyn.data import DataError

from conftest import ROOT

ROWS = "row,where,value,unit,netlist\n"


def _sine(write_table, path, third=0.01, second=0.0, run=0.12, frequency=1e3):
    t = np.arange(0, run + 1e-12, 2e-6)
    phase = 2 * np.pi * frequency * t
    v = 1.2 + 0.1 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase))
    return write_table(path, {"time": t, "v(out)": v})


# ------------------------------------------------------------------ known harmonics

def test_sine_thd_reads_known_harmonics(write_table, tmp_path):
    path = _sine(write_table, tmp_path / "sine.txt", third=0.01, second=0.005)
    assert thd.sine_thd(path, 1e3) == pytest.approx(100 * np.hypot(0.01, 0.005), rel=1e-3)


def test_sine_thd_tells_a_factor_of_two(write_table, tmp_path):
    path = _sine(write_table, tmp_path / "sine.txt", third=0.02)
    assert thd.sine_thd(path, 1e3) == pytest.approx(2.0, rel=1e-3)


def test_sine_thd_refuses_a_short_run(write_table, tmp_path):
    path = _sine(write_table, tmp_path / "sine.txt", run=0.05)
    with pytest.raises(DataError, match="short of"):
        thd.sine_thd(path, 1e3)


def test_sine_thd_missing_file(tmp_path):
    with pytest.raises(DataError, match="absent.txt"):
        thd.sine_thd(tmp_path / "absent.txt", 1e3)


# ------------------------------------------------------------------ transistor rows

def test_row_values_pick_the_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(ROWS + "thd_1khz_high,tt,0.12,%,layout\n"
                           "thd_1khz_high,ff_hot,0.30,%,layout\n")
    assert thd.read_row_values(path, "ff_hot", ["thd_1khz_high"]) == {"thd_1khz_high": 0.30}
    assert thd.read_row_values(path, "tt", ["thd_1khz_high"]) == {"thd_1khz_high": 0.12}


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("thd_1khz_high,tt,0.12,%,layout\n", "header"),
    (ROWS + "thd_1khz_high,tt,lots,%,layout\n", "line 2"),
    (ROWS + "thd_1khz_low,tt,0.12,%,layout\n", "no thd_1khz_high at tt"),
])
def test_row_values_refuse_bad_files(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        thd.read_row_values(path, "tt", ["thd_1khz_high"])


def test_row_values_missing_file(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        thd.read_row_values(tmp_path / "values.csv", "tt", ["thd_1khz_high"])


# ------------------------------------------------------------------ shown values

def test_values_under_the_floor_are_shown_as_bounds():
    assert thd.shown_thd(0.5e-4) == "< 0.0001"
    assert thd.shown_thd(0.0011) == "0.0011"
    assert thd.shown_ratio(0.2, 0.5e-4) == "> 2000"
    assert thd.shown_ratio(0.2, 0.001) == "200.00"
    assert thd.shown_ratio(0.115, 0.092) == "1.25"


# ------------------------------------------------------------------ transistor sweep

def test_sweep_deck_sets_the_peak_last():
    text = "* deck\n.param thd_peak = 1m\nv1 a 0 {thd_peak}\n.end\n"
    lines = thd.linearity_deck(text, 3e-3).splitlines()
    assert lines[-2:] == [".param thd_peak = 0.003", ".end"]
    assert lines[1] == ".param thd_peak = 1m"


def test_sweep_deck_needs_an_end():
    with pytest.raises(DataError, match="no .end"):
        thd.linearity_deck("* deck\nv1 a 0 1\n", 3e-3)


def test_linearity_deck_takes_its_peak_from_one_parameter():
    # The sweep sets thd_peak again, so no amplitude may be written out
    text = (ROOT / thd.LINEARITY).read_text()
    assert ".param thd_peak = 1m" in text
    assert "0.5m" not in text and "0.5e-3" not in text


def test_transistor_values_by_peak():
    values = {"thd_1khz_high": 0.12, "thd_1khz_high_300uv_pct": 0.04,
              "thd_1khz_high_10000uv_pct": 20.0}
    assert thd.transistor_value(values, "1khz", "high", 1e-3) == 0.12
    assert thd.transistor_value(values, "1khz", "high", 0.3e-3) == 0.04
    assert thd.transistor_value(values, "1khz", "high", 10e-3) == 20.0


def test_usage(run_module, tmp_path):
    done = run_module("thd", tmp_path)
    assert done.returncode == 2 and "usage" in done.stderr
