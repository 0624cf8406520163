# ------------------------------------------------------------------
# test_characteristics.py   datasheet table from a signoff values file
# ------------------------------------------------------------------

import pytest

from petalyn import characteristics
from petalyn.data import DataError

HEADER = "row,where,value,unit,netlist\n"


def _write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_summary_takes_spread_and_tt_median_in_either_order(tmp_path):
    for text in ("gain_high,tt sample 1,39.7,dB,schematic\n"
                 "gain_high,tt sample 2,39.9,dB,schematic\n"
                 "gain_high,tt sample 3,39.8,dB,schematic\n"
                 "gain_high,ff_hot sample 1,39.5,dB,schematic\n"
                 "gain_high,ss_cold sample 1,40.1,dB,schematic\n",
                 "gain_high,ss_cold sample 1,40.1,dB,schematic\n"
                 "gain_high,ff_hot sample 1,39.5,dB,schematic\n"
                 "gain_high,tt sample 3,39.8,dB,schematic\n"
                 "gain_high,tt sample 2,39.9,dB,schematic\n"
                 "gain_high,tt sample 1,39.7,dB,schematic\n"):
        values = characteristics.read_values_csv(_write(tmp_path, text))
        assert values["gain_high"]["unit"] == "dB"
        assert characteristics.summary(values["gain_high"]["values"]) == \
            pytest.approx((39.5, 39.8, 40.1))


def test_summary_needs_tt():
    with pytest.raises(DataError, match="tt"):
        characteristics.summary([("ff_hot", False, 1.0), ("ss_cold", False, 2.0)])


def test_limit_text():
    assert characteristics.limit_text(39, 41) == "39 to 41"
    assert characteristics.limit_text(50, None) == "at least 50"
    assert characteristics.limit_text(None, 15) == "at most 15"


def test_table_refuses_unknown_and_missing_rows(tmp_path):
    values = characteristics.read_values_csv(_write(tmp_path, "surprise,tt,1,V,schematic\n"))
    with pytest.raises(DataError, match="surprise"):
        characteristics.table(values, {"surprise": (0, 2)})
    values = characteristics.read_values_csv(_write(tmp_path, "gain_high,tt,39.8,dB,x\n"))
    with pytest.raises(DataError, match="has no value"):
        characteristics.table(values, {"gain_high": (39, 41)})


@pytest.mark.parametrize("text, message", [
    ("gain_high,tt,lots,dB,schematic\n", "line 2"),
    ("gain_high,tt\n", "line 2"),
    ("gain_high,tt/2,39.8,dB,schematic\n", "place"),
    ("", "no values"),
])
def test_values_file_garbled(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        characteristics.read_values_csv(_write(tmp_path, text))


def test_values_file_missing(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        characteristics.read_values_csv(tmp_path / "values.csv")


def test_limits_file_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(DataError, match="limits.toml"):
        characteristics.read_limits([path])
