# ------------------------------------------------------------------
# rejection.py   rejection ratio from two output phasors at one tone
# ------------------------------------------------------------------

import math

from petalyn.data import DataError, read_columns

FREQUENCY = 1e3


def rejection_db(out_dm, out_other, other):
    """Differential gain over the gain from another input, in dB.

    other names that input in the error for a zero output.
    """
    differential = abs(complex(out_dm))
    rejected = abs(complex(out_other))
    if differential <= 0:
        raise DataError("differential output is zero")
    if rejected <= 0:
        raise DataError(f"{other} output is zero, no finite ratio")
    return 20 * math.log10(differential / rejected)


def rejection_from_file(path, column, other, frequency=FREQUENCY):
    """rejection_db of the one row of a wrdata file with out_dm and column."""
    columns = ("frequency", "out_dm", column)
    table = read_columns(path, columns, columns[1:])
    f = table["frequency"]
    if len(f) != 1:
        raise DataError(f"{path}: {len(f)} rows, expected one at {frequency:g} Hz")
    if not math.isclose(f[0], frequency, rel_tol=1e-6):
        raise DataError(f"{path}: row is at {f[0]:g} Hz, expected {frequency:g} Hz")
    try:
        return rejection_db(table["out_dm"][0], table[column][0], other)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
