# ------------------------------------------------------------------
# psrr.py   supply rejection from two output phasors
# ------------------------------------------------------------------

import math
import os

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir

FREQUENCY = 1e3
COLUMNS   = ("frequency", "out_dm", "out_supply")


def psrr_db(out_dm, out_supply):
    differential = abs(complex(out_dm))
    supply = abs(complex(out_supply))
    if differential <= 0:
        raise DataError("differential output is zero")
    if supply <= 0:
        raise DataError("supply output is zero, no finite ratio")
    return 20 * math.log10(differential / supply)


def psrr_from_file(path, frequency=FREQUENCY):
    table = read_columns(path, COLUMNS, COLUMNS[1:])
    f = table["frequency"]
    if len(f) != 1:
        raise DataError(f"{path}: {len(f)} rows, expected one at {frequency:g} Hz")
    if not math.isclose(f[0], frequency, rel_tol=1e-6):
        raise DataError(f"{path}: row is at {f[0]:g} Hz, expected {frequency:g} Hz")
    try:
        return psrr_db(table["out_dm"][0], table["out_supply"][0])
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    print_figures({
        "psrr_high_db": psrr_from_file(os.path.join(folder, "psrr_high.txt")),
        "psrr_low_db":  psrr_from_file(os.path.join(folder, "psrr_low.txt")),
    })


if __name__ == "__main__":
    run_main(main)
