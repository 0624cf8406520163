# ------------------------------------------------------------------
# test_visit.py   visit readout against the estimator model
# ------------------------------------------------------------------

import numpy as np
import pytest

from petalyn import visit
from petalyn.data import DataError, read_values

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
    table["out"] = np.where(table["time"] > 3e-3, 0.9 + 0.5e-3, 0.9)
    table["out"][table["time"] < 1e-3] = 1.5
    assert visit.analyse(table, CONFIG, "visit.txt")["channel_excursion_uv"] == pytest.approx(5.0, rel=1e-6)


def test_too_few_strobes():
    with pytest.raises(DataError, match="strobes"):
        visit.analyse(trace([True] * 32), CONFIG, "visit.txt")


def test_a_level_between_rails_is_refused():
    table = trace([True] * 64)
    table["dec"][100:200] = 0.9
    with pytest.raises(DataError, match="between the rails for 10"):
        visit.analyse(table, CONFIG, "visit.txt")


def test_config_without_thresholds(tmp_path):
    name = tmp_path / "visit_config.txt"
    name.write_text("samples = 64\nvdd = 1.8\n")
    with pytest.raises(DataError, match="count_up"):
        read_values(name, visit.VISIT)


def test_missing_outputs_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert visit.main([]) == 1
    assert "visit_config.txt" in capsys.readouterr().err


def test_an_edge_through_mid_rail_is_accepted():
    table = trace([True] * 64, range_bit=0)
    table["dec"][300:303] = [0.5, 0.9, 1.3]
    assert visit.analyse(table, CONFIG, "visit.txt")["count_model"] == 64


def test_dec_before_the_first_decision_is_ignored():
    table = trace([True] * 64, range_bit=0)
    first_fall = np.nonzero(np.diff(table["strobe"]) < 0)[0][0]
    table["dec"][:first_fall] = 0.9
    assert visit.analyse(table, CONFIG, "visit.txt")["count_model"] == 64


def test_no_strobe_at_all():
    table = trace([True] * 64)
    table["strobe"][:] = 0.0
    with pytest.raises(DataError, match="never rises"):
        visit.analyse(table, CONFIG, "visit.txt")


def sweep_trace(beyond_per_visit, counts, ranges):
    """Sixteen visits of four samples, conn falling after each visit."""
    samples = len(beyond_per_visit[0])
    beyond = [answer for visit_answers in beyond_per_visit for answer in visit_answers]
    table = trace(beyond)
    time = table["time"]
    clock = visit.CLOCK
    conn = np.zeros_like(time)
    count_value = np.zeros_like(time, dtype=int)
    for channel in range(16):
        start = (4 * channel * samples) * clock
        end = (4 * (channel + 1) * samples - 1) * clock
        conn[(time >= start + 0.5 * clock) & (time < end)] = VDD
        count_value[time >= end] = counts[channel]
    table["conn"] = conn
    for bit in range(14):
        table[f"count{bit}"] = VDD * ((count_value >> bit) & 1).astype(float)
    for channel in range(16):
        table[f"range{channel}"] = np.full_like(time, VDD * ranges[channel])
    return table


SWEEP = {"count_up": 3, "count_down": 1, "samples": 4, "vdd": VDD}


def test_a_sweep_that_agrees():
    answers = [[index < channel % 5 for index in range(4)] for channel in range(16)]
    counts = [min(channel % 5, 4) for channel in range(16)]
    ranges = [estimator_decision(count) for count in counts]
    figures = visit.analyse_sweep(sweep_trace(answers, counts, ranges), SWEEP, "sweep.txt")
    assert figures["sweep_disagreements"] == 0
    assert [figures[f"count_{channel}"] for channel in range(16)] == counts


def test_a_sweep_with_one_wrong_bit():
    answers = [[index < channel % 5 for index in range(4)] for channel in range(16)]
    counts = [min(channel % 5, 4) for channel in range(16)]
    ranges = [estimator_decision(count) for count in counts]
    ranges[7] ^= 1
    figures = visit.analyse_sweep(sweep_trace(answers, counts, ranges), SWEEP, "sweep.txt")
    assert figures["sweep_disagreements"] == 1


def estimator_decision(count):
    return 0 if count >= SWEEP["count_up"] else 1 if count <= SWEEP["count_down"] else 1
