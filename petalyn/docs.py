# ------------------------------------------------------------------
# docs.py   generated blocks inside the datasheet
# ------------------------------------------------------------------

from petalyn.data import DataError, read_text


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def markers(name):
    return (f".. generated {name}: begin", f".. generated {name}: end")


def replace_block(path, name, text):
    path = str(path)
    document = read_text(path)
    begin, end = markers(name)
    lines = document.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    stops = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(stops) != 1 or not starts[0] < stops[0]:
        raise DataError(f"{path}: needs one '{begin}' line and one '{end}' line after it")
    block = [begin, "", *text.rstrip("\n").splitlines(), "", end]
    lines[starts[0]:stops[0] + 1] = block
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
