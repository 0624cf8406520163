# ------------------------------------------------------------------
# test_comparator.py   threshold, offsets and count error from trips
# ------------------------------------------------------------------

import pytest

from petalyn.comparator import (FLOOR_MV, beyond_fraction, estimate_error_pct, offsets,
                                threshold, upper_tail)
from petalyn.data import DataError

NAMES = ["trip_upper_direct_mv", "trip_upper_swapped_mv",
         "trip_lower_direct_mv", "trip_lower_swapped_mv"]


def trips(level=10.0, comparator=0.0, shift=0.0):
    """Trip points for threshold level, a comparator offset that turns sign
    with swap, and a shift common to every phase."""
    return [level + comparator + shift, level - comparator + shift,
            -level + comparator + shift, -level - comparator + shift]


# ------------------------------------------------------------------ known answers

def test_upper_tail():
    assert upper_tail(0.0) == pytest.approx(0.5)
    assert upper_tail(1.0) == pytest.approx(0.158655, rel=1e-5)
    assert upper_tail(-1.0) == pytest.approx(0.841345, rel=1e-5)


def test_ideal_trips():
    ideal = trips()
    assert threshold(ideal) == pytest.approx(10.0)
    assert offsets(ideal) == pytest.approx((0.0, 0.0))
    assert beyond_fraction(ideal, 0.0) == pytest.approx(upper_tail(10 / FLOOR_MV))
    assert estimate_error_pct(ideal, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_comparator_offset_cancels_with_swap():
    shifted = trips(comparator=2.0)
    assert threshold(shifted) == pytest.approx(10.0)
    assert offsets(shifted) == pytest.approx((2.0, 0.0))
    # second order only: the pair of tails at 8 and 12 mV
    x, d = 10 / FLOOR_MV, 2 / FLOOR_MV
    expected = (upper_tail(x - d) + upper_tail(x + d)) / 2 / upper_tail(x) - 1
    assert estimate_error_pct(shifted, 0.0) == pytest.approx(100 * expected, rel=1e-6)
    assert 0 < estimate_error_pct(shifted, 0.0) < 5


def test_gain_offset_reads_high():
    # A rest point 3 mV above ref moves the upper tail in and the lower out
    error = estimate_error_pct(trips(), 3.0)
    x, d = 10 / FLOOR_MV, 3 / FLOOR_MV
    expected = (upper_tail(x - d) + upper_tail(x + d)) / 2 / upper_tail(x) - 1
    assert error == pytest.approx(100 * expected, rel=1e-6)
    assert error > 0
    assert estimate_error_pct(trips(), -3.0) == pytest.approx(error, rel=1e-9)


def test_common_shift_is_a_comparator_offset_not_a_threshold():
    shifted = trips(shift=1.5)
    assert threshold(shifted) == pytest.approx(10.0)
    assert offsets(shifted) == pytest.approx((1.5, 1.5))
    # a common shift and an equal rest point cancel
    assert estimate_error_pct(shifted, 1.5) == pytest.approx(0.0, abs=1e-9)


def test_lower_trips_with_the_wrong_sign():
    # Lower trips reported as +T make the threshold vanish
    wrong = [10.0, 10.0, 10.0, 10.0]
    assert threshold(wrong) == pytest.approx(0.0)
    with pytest.raises(DataError, match="not positive"):
        estimate_error_pct(wrong, 0.0)


def test_a_doubled_threshold_is_seen():
    assert threshold(trips(level=20.0)) == pytest.approx(20.0)
    assert beyond_fraction(trips(level=20.0), 0.0) < beyond_fraction(trips(), 0.0) / 2


# ------------------------------------------------------------------ main

def write_trips(folder, values, gain_offset=0.4):
    lines = [f"gain_offset_mv = {gain_offset}"]
    lines += [f"{name} = {value}" for name, value in zip(NAMES, values)]
    (folder / "trips.txt").write_text("\n".join(lines) + "\n")


def test_main(tmp_path, run_module, figures):
    write_trips(tmp_path, trips(level=9.8, comparator=1.2, shift=0.3))
    result = run_module("comparator", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["threshold_mv", "offset_direct_mv", "offset_chopped_mv",
                             "estimate_error_pct"]
    assert printed["threshold_mv"] == pytest.approx(9.8, rel=1e-4)
    assert printed["offset_direct_mv"] == pytest.approx(1.5, rel=1e-4)
    assert printed["offset_chopped_mv"] == pytest.approx(0.3, rel=1e-4)
    assert printed["estimate_error_pct"] == pytest.approx(
        estimate_error_pct(trips(level=9.8, comparator=1.2, shift=0.3), 0.4), rel=1e-4)


def test_main_missing_file(tmp_path, run_damaged):
    write_trips(tmp_path, trips())
    result = run_damaged("comparator", tmp_path, "trips.txt", None)
    assert "trips.txt" in result.stderr


@pytest.mark.parametrize("text", ["", "gain_offset_mv = 0.1\n",
                                  "gain_offset_mv = 0.1\ntrip_upper_direct_mv = ten\n"])
def test_main_garbled_file(tmp_path, run_damaged, text):
    write_trips(tmp_path, trips())
    result = run_damaged("comparator", tmp_path, "trips.txt", text)
    assert "trips.txt" in result.stderr


def test_main_reversed_lower_trips(tmp_path, run_damaged):
    write_trips(tmp_path, [10.0, 10.0, 10.0, 10.0])
    result = run_damaged("comparator", tmp_path, "trips.txt",
                         (tmp_path / "trips.txt").read_text())
    assert "trips.txt" in result.stderr and "not positive" in result.stderr
