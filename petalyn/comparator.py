# ------------------------------------------------------------------
# comparator.py   threshold, offsets and the four-phase count's error
# ------------------------------------------------------------------

import math
import os

from petalyn.data import DataError, print_figures, read_values, run_main, signoff_dir

# rms of the floor at the comparator's input
FLOOR_MV = 11.6

TRIPS = ["trip_upper_direct_mv", "trip_upper_swapped_mv",
         "trip_lower_direct_mv", "trip_lower_swapped_mv"]


def upper_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# ------------------------------------------------------------------ figures

def threshold(trips):
    upper_direct, upper_swapped, lower_direct, lower_swapped = trips
    return (upper_direct + upper_swapped - lower_direct - lower_swapped) / 4


def offsets(trips):
    """The comparator's own offset, direct phases alone and over all four."""
    upper_direct, upper_swapped, lower_direct, lower_swapped = trips
    return (upper_direct + lower_direct) / 2, sum(trips) / 4


def beyond_fraction(trips, gain_offset, floor=FLOOR_MV):
    """Share of samples counted beyond for a Gaussian floor about out's rest.

    An upper phase counts out - ref above its trip, a lower phase below it.
    """
    upper_direct, upper_swapped, lower_direct, lower_swapped = trips
    return (upper_tail((upper_direct - gain_offset) / floor)
            + upper_tail((upper_swapped - gain_offset) / floor)
            + upper_tail((gain_offset - lower_direct) / floor)
            + upper_tail((gain_offset - lower_swapped) / floor)) / 4


def estimate_error_pct(trips, gain_offset, floor=FLOOR_MV):
    level = threshold(trips)
    if not level > 0:
        raise DataError(f"threshold {level:g} mV is not positive")
    ideal = upper_tail(level / floor)
    return 100 * (beyond_fraction(trips, gain_offset, floor) / ideal - 1)


# ------------------------------------------------------------------ main

def main():
    path = os.path.join(signoff_dir(), "trips.txt")
    values = read_values(path, ["gain_offset_mv"] + TRIPS)
    trips = [values[name] for name in TRIPS]
    try:
        error = estimate_error_pct(trips, values["gain_offset_mv"])
    except DataError as problem:
        raise DataError(f"{path}: {problem}") from None
    direct, chopped = offsets(trips)

    print_figures({
        "threshold_mv":         threshold(trips),
        "offset_direct_mv":     direct,
        "offset_chopped_mv":    chopped,
        "estimate_error_pct":   error,
    })


if __name__ == "__main__":
    run_main(main)
