"""alder.char.liberty.merge (python -m alder.char --merge): cells characterized alone are put into
the existing corner files; every other line stays as it was. Reads the committed lib/ files only."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from alder.char.liberty import MergeError, cell_blocks, merge

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "alder_sc__tt_027C_1v80_lv1v20.lib"
OTHER = ROOT / "lib" / "alder_sc__ss_125C_1v62_lv1v08.lib"


def _fresh(text: str, cell: str, scale_area: float = 2.0) -> str:
    """A library holding only `cell` (as `library` would write it for one cell), area scaled."""
    head, cells, tail = cell_blocks(text)
    block = [re.sub(r"area : ([\d.]+);", lambda m: f"area : {float(m.group(1)) * scale_area:g};", ln)
             for ln in cells[cell]]
    return "\n".join(head + block + tail) + "\n"


def test_identity_and_in_place_replacement():
    text = LIB.read_text()
    assert merge(text, text) == text
    out = merge(text, _fresh(text, "alder_sc__lsdcvs_1"))
    h0, c0, t0 = cell_blocks(text)
    h1, c1, t1 = cell_blocks(out)
    assert (h1, t1) == (h0, t0)
    assert list(c1) == list(c0), "cell order changed"
    assert c1["alder_sc__lsdcvs_1"] != c0["alder_sc__lsdcvs_1"]
    assert {k: v for k, v in c1.items() if k != "alder_sc__lsdcvs_1"} == \
           {k: v for k, v in c0.items() if k != "alder_sc__lsdcvs_1"}


def test_new_cell_is_appended():
    text = LIB.read_text()
    fresh = _fresh(text, "alder_sc__inv_1").replace('cell ("alder_sc__inv_1")', 'cell ("alder_sc__inv_9")')
    out = merge(text, fresh)
    assert list(cell_blocks(out)[1])[-1] == "alder_sc__inv_9"


def test_other_corner_is_refused():
    with pytest.raises(MergeError, match=str(LIB.name)):
        merge(LIB.read_text(), _fresh(OTHER.read_text(), "alder_sc__lsdcvs_1"), str(LIB))


def test_missing_template_is_refused():
    text = LIB.read_text()
    fresh = _fresh(text, "alder_sc__lsdcvs_1").replace('lu_table_template ("del_7x7")', 'lu_table_template ("del_9x9")')
    with pytest.raises(MergeError, match="templates"):
        merge(text, fresh, str(LIB))


def test_unclosed_cell_is_refused():
    text = LIB.read_text()
    cut = text[: text.index('cell ("alder_sc__lsdcvs_2")') - 4] + "\n"
    with pytest.raises(MergeError, match="not closed|no closing"):
        merge(cut, _fresh(text, "alder_sc__lsdcvs_1"), "cut.lib")
