# ------------------------------------------------------------------
# tone.py   settle pulses and out1 swing under a 3 mV peak tone
# ------------------------------------------------------------------

import os

import numpy as np

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir
from petalyn.enable import OUT1, SETTLE
from petalyn.linearity import interval_mean

RANGES      = ("high", "low")
ENABLE      = (0.0, 1.5e-3)      # the pulse after en rises, with room to end
TONE_START  = 2e-3
REST        = (1.5e-3, 2e-3)
RUN         = 100e-3             # least tone length
SUPPLY      = "v(vdd)"


def _crossings(t, v, threshold):
    high = v > threshold
    index = np.nonzero(high[1:] != high[:-1])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, high[index + 1]


def settle_pulses(t, settle, threshold, expected=(ENABLE,)):
    """Settle pulses other than those expected.

    A rise outside every expected window counts, and so does an expected
    pulse that is still high at the end of its window, or a settle that is
    high at the start of the run outside one.  Each pulse counts once.
    """
    t = np.asarray(t, dtype=float)
    settle = np.asarray(settle, dtype=float)
    if len(t) < 2:
        raise DataError("fewer than two samples")
    for start, stop in expected:
        if not start < stop or stop > t[-1]:
            raise DataError(f"expected pulse window {start:g} to {stop:g} s is not inside "
                            f"the run ({t[0]:g} to {t[-1]:g} s)")

    def expected_at(time):
        return any(start <= time <= stop for start, stop in expected)

    times, rising = _crossings(t, settle, threshold)
    rises = times[rising]

    def rose_at(time):
        earlier = rises[rises <= time]
        return earlier[-1] if len(earlier) else t[0]

    count = sum(1 for time in rises if not expected_at(time))
    if settle[0] > threshold and not expected_at(t[0]):
        count += 1

    # A pulse that rose before its window has been counted already
    count += sum(1 for start, stop in expected
                 if np.interp(stop, t, settle) > threshold and rose_at(stop) >= start)
    return count


def peak_swing(t, out1, rest=REST, start=TONE_START):
    t = np.asarray(t, dtype=float)
    out1 = np.asarray(out1, dtype=float)
    level = interval_mean(t, out1, *rest)
    during = t >= start
    if np.count_nonzero(during) < 2:
        raise DataError(f"run ends at {t[-1]:g} s, before the tone at {start:g} s")
    return float(np.max(np.abs(out1[during] - level)))


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    figures = {}
    for range_name in RANGES:
        path = os.path.join(folder, f"tone_{range_name}.txt")
        table = read_columns(path, ["time", OUT1, SETTLE, SUPPLY])
        t = table["time"]
        try:
            if t[-1] < TONE_START + RUN - 1e-6:
                raise DataError(f"run ends at {t[-1]:g} s, before {TONE_START + RUN:g} s")
            threshold = float(np.mean(table[SUPPLY])) / 2
            figures[f"tone_pulses_{range_name}"] = settle_pulses(t, table[SETTLE], threshold)
            figures[f"tone_swing_{range_name}_v"] = peak_swing(t, table[OUT1])
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
    print_figures(figures)


if __name__ == "__main__":
    run_main(main)
