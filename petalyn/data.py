# ------------------------------------------------------------------
# data.py   wrdata tables, value files and figure output
# ------------------------------------------------------------------

import csv
import math
import os
import re
import sys

import numpy as np


class DataError(ValueError):
    pass


# ------------------------------------------------------------------ tables

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None


def read_table(path, complex_names=None):
    path = str(path)
    text = read_text(path)

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    header = lines[0][1].split()
    if all(_is_number(name) for name in header):
        raise DataError(f"{path}: no header line (write with wr_vecnames)")
    rows = lines[1:]
    if not rows:
        raise DataError(f"{path}: header but no data rows")

    values = np.empty((len(rows), len(header)))
    for index, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, "
                            f"header has {len(header)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}: line {number} has a non-numeric field") from None
    if not np.all(np.isfinite(values)):
        index = int(np.nonzero(~np.all(np.isfinite(values), axis=1))[0][0])
        raise DataError(f"{path}: line {rows[index][0]} has a NaN or infinite field")

    scale = values[:, 0]
    if np.any(np.diff(scale) <= 0):
        index = int(np.nonzero(np.diff(scale) <= 0)[0][0]) + 1
        raise DataError(f"{path}: scale column {header[0]} does not increase "
                        f"at line {rows[index][0]}")

    # Pair adjacent repeats
    table = {header[0]: scale}
    column = 1
    while column < len(header):
        name = header[column]
        if name in table:
            raise DataError(f"{path}: column {name} appears twice apart")
        width = 1
        while column + width < len(header) and header[column + width] == name:
            width += 1
        if width == 1:
            table[name] = values[:, column]
        elif width == 2:
            table[name] = values[:, column] + 1j * values[:, column + 1]
        else:
            raise DataError(f"{path}: column {name} appears {width} times")
        column += width

    for name in complex_names or ():
        if name in table and not np.iscomplexobj(table[name]):
            raise DataError(f"{path}: column {name} must be complex (two columns)")
    return table


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def require(table, names, path):
    missing = [name for name in names if name not in table]
    if missing:
        raise DataError(f"{path}: missing column {', '.join(missing)}")


def read_columns(path, names, complex_names=()):
    table = read_table(path, complex_names)
    require(table, names, path)
    return table


# ------------------------------------------------------------------ value files

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*"


def read_values(path, names):
    path = str(path)
    text = read_text(path)

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if not re.fullmatch(f"(?:{ASSIGNMENT})+", line):
            raise DataError(f"{path}: line {number} is not 'name = number'")
        for name, value in re.findall(ASSIGNMENT, line):
            if name in values:
                raise DataError(f"{path}: {name} given twice")
            values[name] = float(value)

    if not values:
        raise DataError(f"{path}: empty file")
    missing = [name for name in names if name not in values]
    if missing:
        raise DataError(f"{path}: missing {', '.join(missing)}")
    return values


# ------------------------------------------------------------------ signoff values

def read_values_csv(path):
    path = str(path)
    lines = read_text(path).splitlines()
    if not lines or lines[0].split(",")[:4] != ["row", "where", "value", "unit"]:
        raise DataError(f"{path}: no 'row,where,value,unit' header")
    rows = {}
    for number, record in enumerate(csv.reader(lines[1:]), start=2):
        if len(record) < 4:
            raise DataError(f"{path}: line {number} has {len(record)} fields")
        name, where, value, unit = record[:4]
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not match:
            raise DataError(f"{path}: line {number} has place {where!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise DataError(f"{path}: line {number} has value {value!r}") from None
        entry = rows.setdefault(name, {"unit": unit, "values": []})
        entry["values"].append((match.group(1), match.group(2) is not None, number_value))
    if not rows:
        raise DataError(f"{path}: no values")
    return rows


# ------------------------------------------------------------------ run folder and figures

def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise DataError(f"{folder}: SIGNOFF_DIR does not exist")
    return folder


def format_figure(name, value):
    if not math.isfinite(value):
        raise DataError(f"figure {name} is not finite")
    return f"{name} = {value:#.6g}"


def print_figures(figures):
    lines = [format_figure(name, value) for name, value in figures.items()]
    print("\n".join(lines))


def run_main(function):
    try:
        function()
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
