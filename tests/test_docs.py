# ------------------------------------------------------------------
# test_docs.py   generated blocks inside the datasheet
# ------------------------------------------------------------------

import pytest

from petalyn.data import DataError
from petalyn.docs import replace_block

DOCUMENT = """Title
=====

Text before.

.. generated table: begin

old table

.. generated table: end

Text after.
"""


def test_block_is_replaced_and_the_rest_kept(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text(DOCUMENT)
    replace_block(path, "table", "new table\n")
    text = path.read_text()
    assert "new table" in text and "old table" not in text
    assert text.startswith("Title\n=====\n\nText before.\n")
    assert text.endswith("Text after.\n")
    replace_block(path, "table", "newer table")
    assert path.read_text().count("table: begin") == 1


@pytest.mark.parametrize("text", [
    "no markers\n",
    ".. generated table: end\n\n.. generated table: begin\n",
    ".. generated table: begin\n.. generated table: begin\n.. generated table: end\n",
])
def test_markers_must_be_one_pair_in_order(tmp_path, text):
    path = tmp_path / "sheet.rst"
    path.write_text(text)
    with pytest.raises(DataError, match="sheet.rst"):
        replace_block(path, "table", "new")


def test_missing_document(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        replace_block(tmp_path / "sheet.rst", "table", "new")
