# ------------------------------------------------------------------
# cmrr.py   common-mode rejection from two output phasors
# ------------------------------------------------------------------

import math
import os

from petalyn.data import DataError, print_figures, read_columns, run_main, signoff_dir

FREQUENCY = 1e3
COLUMNS   = ("frequency", "out_dm", "out_cm")


def cmrr_db(out_dm, out_cm):
    differential = abs(complex(out_dm))
    common = abs(complex(out_cm))
    if differential <= 0:
        raise DataError("differential output is zero")
    if common <= 0:
        raise DataError("common-mode output is zero, no finite ratio")
    return 20 * math.log10(differential / common)


def cmrr_from_file(path, frequency=FREQUENCY):
    table = read_columns(path, COLUMNS, COLUMNS[1:])
    f = table["frequency"]
    if len(f) != 1:
        raise DataError(f"{path}: {len(f)} rows, expected one at {frequency:g} Hz")
    if not math.isclose(f[0], frequency, rel_tol=1e-6):
        raise DataError(f"{path}: row is at {f[0]:g} Hz, expected {frequency:g} Hz")
    try:
        return cmrr_db(table["out_dm"][0], table["out_cm"][0])
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


# ------------------------------------------------------------------ main

def main():
    folder = signoff_dir()
    print_figures({
        "cmrr_high_db": cmrr_from_file(os.path.join(folder, "cmrr_high.txt")),
        "cmrr_low_db":  cmrr_from_file(os.path.join(folder, "cmrr_low.txt")),
    })


if __name__ == "__main__":
    run_main(main)
