# ------------------------------------------------------------------
# test_data.py   wrdata reader, value files and error exit
# ------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from petalyn.data import (DataError, format_figure, read_columns, read_table,
                          read_values, require, run_main)

EXAMPLE = """\
 frequency       v(b)            v(b)            v(a)            v(a)
 1.00000000e+01  9.96067682e-01 -6.25847783e-02  1.00000000e+00  0.00000000e+00
 3.16227766e+01  9.62020936e-01 -1.91145638e-01  1.00000000e+00  0.00000000e+00
"""


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------ good tables

def test_complex_and_real_columns(tmp_path):
    table = read_table(write(tmp_path, EXAMPLE))
    assert list(table) == ["frequency", "v(b)", "v(a)"]
    assert table["frequency"][1] == pytest.approx(31.6227766)
    assert table["v(b)"][0] == pytest.approx(0.996067682 - 0.0625847783j)
    assert np.iscomplexobj(table["v(a)"])


def test_real_transient(tmp_path):
    text = " time v(out) v(out1)\n 0 0.9 0.85\n 1e-6 0.91 0.86\n"
    table = read_columns(write(tmp_path, text), ["time", "v(out)", "v(out1)"])
    assert table["v(out1)"].tolist() == [0.85, 0.86]
    assert not np.iscomplexobj(table["v(out)"])


def test_complex_required(tmp_path):
    text = " frequency v(out)\n 1 2\n 2 3\n"
    with pytest.raises(DataError, match="v\\(out\\) must be complex"):
        read_table(write(tmp_path, text), ["v(out)"])


# ------------------------------------------------------------------ bad tables

@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(out)\n", "no data rows"),
    (" time v(out)\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
    (" time v(out)\n 0 1\n 1\n", "line 3 has 1 fields"),
    (" time v(out)\n 0 1\n 1 abc\n", "non-numeric"),
    (" time v(out)\n 0 1\n 1 nan\n", "NaN or infinite"),
    (" time v(out)\n 0 1\n 1 -inf\n", "NaN or infinite"),
    (" time v(out)\n 0 1\n 0 2\n", "does not increase at line 3"),
    (" time v(out)\n 0 1\n 2 2\n 1 3\n", "does not increase at line 4"),
    (" time v(out)\n\n 0 1\n 2 x\n", "line 4 has a non-numeric"),
    (" 0 1\n 1 2\n", "no header"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "appears twice apart"),
    (" f v(a) v(a) v(a)\n 0 1 2 3\n", "appears 3 times"),
])
def test_bad_table_names_file(tmp_path, text, problem):
    path = write(tmp_path, text, "bench_out.txt")
    with pytest.raises(DataError, match=problem) as error:
        read_table(path)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(DataError, match="absent.txt"):
        read_table(path)


def test_truncated_run():
    path = CASES / "ac_truncated.txt"
    with pytest.raises(DataError, match="ac_truncated.txt: line 5"):
        read_table(path)


def test_require_names_file(tmp_path):
    path = write(tmp_path, EXAMPLE)
    table = read_table(path)
    require(table, ["frequency", "v(a)"], path)
    with pytest.raises(DataError, match="table.txt: missing column v\\(out\\)"):
        require(table, ["frequency", "v(out)"], path)


# ------------------------------------------------------------------ value files

def test_values_on_lines_and_one_line(tmp_path):
    path = write(tmp_path, "i_first_stage_ua = 4.5\ntemp_c = 27\n")
    assert read_values(path, ["temp_c"]) == {"i_first_stage_ua": 4.5, "temp_c": 27.0}
    path = write(tmp_path, "i_first_stage_ua = 4.5e0 temp_c = -0.5\n")
    assert read_values(path, ["temp_c"])["temp_c"] == -0.5


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("vref = 0.9\nshift = oops\n", "line 2"),
    ("vref 0.9\n", "line 1"),
    ("vref = 0.9\nvref = 0.8\n", "given twice"),
    ("vref = 0.9\n", "missing shift_high"),
])
def test_bad_values(tmp_path, text, problem):
    path = write(tmp_path, text, "targets.txt")
    with pytest.raises(DataError, match=problem) as error:
        read_values(path, ["vref", "shift_high"])
    assert "targets.txt" in str(error.value)


# ------------------------------------------------------------------ output and exit

def test_figure_digits():
    assert format_figure("gain_high_db", 40.01234567) == "gain_high_db = 40.0123"
    assert format_figure("fl_high_hz", 20) == "fl_high_hz = 20.0000"
    with pytest.raises(DataError):
        format_figure("pm_high_deg", float("nan"))


def test_run_main_exits_2(capsys):
    def failing():
        raise DataError("ac_high.txt: empty file")

    with pytest.raises(SystemExit) as leave:
        run_main(failing)
    assert leave.value.code == 2
    assert capsys.readouterr().err == "error: ac_high.txt: empty file\n"


def test_run_main_passes_other_errors():
    def broken():
        raise KeyError("v(out)")

    with pytest.raises(KeyError):
        run_main(broken)
