# ------------------------------------------------------------------
# test_visit.py   visit readout against the estimator model
# ------------------------------------------------------------------

import numpy as np
import pytest

from petalyn import visit
from petalyn.data import DataError

VDD = 1.8


def trace(beyond, count_bits=None, range_bit=None, step=1e-6):
    """A visit's logic lines: one strobe every 4 clocks, phases in order."""
    clock = visit.CLOCK
    samples = len(beyond)
    time = np.arange(0, (4 * samples + 8) * clock, step)
    strobe = np.zeros_like(time)
    swap = np.zeros_like(time)
    tneg = np.zeros_like(time)
    dec = np.zeros_like(time)
    for index, answer in enumerate(beyond):
        start = (4 * index + 1) * clock
        phase = index % 4
        window = (time >= start - clock) & (time < start + 3 * clock)
        swap[window] = VDD * (phase in (1, 3))
        tneg[window] = VDD * (phase in (1, 2))
        strobe[(time >= start) & (time < start + clock)] = VDD
        raw = answer ^ (phase in (1, 2))
        dec[(time >= start + 0.2 * clock) & (time < start + 4 * clock)] = VDD * raw
    count = int(np.sum(beyond)) if count_bits is None else count_bits
    table = {"time": time, "strobe": strobe, "swap": swap, "tneg": tneg, "dec": dec,
             "out": 0.9 + 1e-4 * np.sin(time * 2e3)}
    for bit in range(14):
        table[f"count{bit}"] = np.full_like(time, VDD * ((count >> bit) & 1))
    table["range0"] = np.full_like(time, VDD * (range_bit if range_bit is not None else 0))
    return table


CONFIG = {"count_up": 20, "count_down": 10, "samples": 64, "floor_uv": 22.6, "vdd": VDD}


def test_agreeing_visit():
    beyond = [index % 3 == 0 for index in range(64)]
    figures = visit.analyse(trace(beyond, range_bit=0), CONFIG, "visit.txt")
    assert figures["count_model"] == 22
    assert figures["count_logic"] == 22
    assert figures["decision_model"] == 0
    assert figures["disagreements"] == 0


def test_a_wrong_count_is_a_disagreement():
    beyond = [index % 3 == 0 for index in range(64)]
    figures = visit.analyse(trace(beyond, count_bits=21, range_bit=0), CONFIG, "visit.txt")
    assert figures["disagreements"] == 1


def test_a_wrong_decision_is_a_disagreement():
    beyond = [index % 8 == 0 for index in range(64)]
    figures = visit.analyse(trace(beyond, range_bit=0), CONFIG, "visit.txt")
    assert figures["count_model"] == 8
    assert figures["decision_model"] == 1
    assert figures["disagreements"] == 1


def test_excursion_is_referred_to_the_input():
    beyond = [False] * 64
    table = trace(beyond, range_bit=1)
    table["out"] = np.where(table["time"] > 1e-3, 0.9 + 0.5e-3, 0.9)
    assert visit.analyse(table, CONFIG, "visit.txt")["channel_excursion_uv"] == pytest.approx(5.0, rel=1e-6)


def test_too_few_strobes():
    with pytest.raises(DataError, match="strobes"):
        visit.analyse(trace([True] * 32), CONFIG, "visit.txt")


def test_a_level_between_rails_is_refused():
    table = trace([True] * 64)
    table["dec"][100:200] = 0.9
    with pytest.raises(DataError, match="between the rails"):
        visit.analyse(table, CONFIG, "visit.txt")


def test_config_without_thresholds(tmp_path):
    name = tmp_path / "visit_config.txt"
    name.write_text("samples = 64\nvdd = 1.8\n")
    with pytest.raises(DataError, match="count_up"):
        visit.read_config(name)


def test_missing_outputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert visit.main([]) == 1
    assert "visit_config.txt" in capsys.readouterr().err
