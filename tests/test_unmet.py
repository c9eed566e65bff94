"""The committed list of unmet figures (reports/unmet.md) and its printer (alder.unmet).

Needs no built library: it reads the committed file, runs `python -m alder.unmet` on it and on
damaged copies written to tmp_path.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from alder import unmet

ROOT = Path(__file__).resolve().parent.parent
UNMET = ROOT / "reports" / "unmet.md"

# Topics the list must carry (issue 11 item 3 and the closing notes), matched by id prefix.
REQUIRED_PREFIXES = [
    "conv-missing-lspg_1", "conv-missing-lsstr1_1", "conv-missing-lsstr5_1",
    "conv-missing-lsstr6_1", "conv-missing-lsstr6_2",
    "conv-speed-lsdcvs_1-", "conv-speed-lsdcvs_2-", "conv-speed-lsnand2_1-", "conv-speed-lsnor2_1-",
    "flop-leak-", "flop-clkq-", "flop-area-dfxtp_1",
    "hs-abut-", "lclayout-",
    "block-hold-lclk-clk",
    "lib-side-condition", "lib-min-pulse-width", "lib-cell-footprint", "lib-max-cap-slew",
    "lib-flop-pin-condition",
    "lib-transition-dip", "lcflop-setup-ssm40",
]


def _run(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "alder.unmet", *args], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def rows():
    return unmet.parse(UNMET)


def test_rows_are_well_formed(rows):
    assert len(rows) > 0
    ids = [r["id"] for r in rows]
    assert len(ids) == len(set(ids)), "duplicate ids"
    for r in rows:
        assert r["target"], r["id"]
        assert re.search(r"\d", r["measured"]), f"{r['id']}: measured value has no number"
        assert r["netlist / bench"] and r["source"], r["id"]


@pytest.mark.parametrize("prefix", REQUIRED_PREFIXES)
def test_required_topic_present(rows, prefix):
    assert any(r["id"].startswith(prefix) for r in rows), f"no row with id prefix {prefix!r}"


def test_dcvs_rows_are_issue12_targets(rows):
    """Every DCVS speed row names a condition of issue 12's bench; which targets are met and
    which are listed is checked against a fresh bench run in tests/test_converter_targets.py."""
    conds = {"tt1v2", "tt0v9", "ss125-1v08", "ss125-0v81", "ssm40-0v81"}
    for r in rows:
        m = re.match(r"conv-speed-(lsdcvs_[12])-(.+)$", r["id"])
        if m:
            assert m.group(2) in conds, r["id"]


def test_cli_prints_the_list(rows):
    res = _run()
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert lines[0].startswith("Unmet figures")
    assert f"({len(rows)} rows" in lines[0]
    body = lines[1:]
    assert len(body) == len(rows)
    assert [ln.split(":", 1)[0] for ln in body] == [r["id"] for r in rows]
    assert all("|" in ln for ln in body)


def _damaged(tmp_path: Path, name: str, edit) -> Path:
    lines = UNMET.read_text(encoding="utf-8").splitlines()
    idx = [i for i, ln in enumerate(lines)
           if ln.startswith("| ") and ln.split("|")[1].strip().startswith("conv-speed-lsdcvs_1-tt0v9")]
    assert len(idx) == 1
    edit(lines, idx[0])
    out = tmp_path / name
    out.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return out


def _blank_measured(lines, i):
    cells = lines[i].split("|")
    cells[3] = "  "
    lines[i] = "|".join(cells)


def _duplicate(lines, i):
    lines.insert(i + 1, lines[i])


def _drop_column(lines, i):
    cells = lines[i].split("|")
    del cells[4]
    lines[i] = "|".join(cells)


def _no_number(lines, i):
    cells = lines[i].split("|")
    cells[3] = " not measured "
    lines[i] = "|".join(cells)


@pytest.mark.parametrize("name,edit,problem", [
    ("blank_measured.md", _blank_measured, "no measured value"),
    ("duplicate_id.md", _duplicate, "duplicate id"),
    ("missing_column.md", _drop_column, "columns"),
    ("no_number.md", _no_number, "no measured figure"),
])
def test_damaged_copy_fails(tmp_path, name, edit, problem):
    bad = _damaged(tmp_path, name, edit)
    with pytest.raises(unmet.UnmetError) as exc:
        unmet.parse(bad)
    assert str(bad) in str(exc.value) and problem in str(exc.value)
    res = _run(str(bad))
    assert res.returncode == 2
    assert res.stdout == ""
    err = res.stderr.strip().splitlines()
    assert len(err) == 1, res.stderr
    assert str(bad) in err[0] and problem in err[0]


def test_missing_file_fails(tmp_path):
    res = _run(str(tmp_path / "absent.md"))
    assert res.returncode == 2
    assert len(res.stderr.strip().splitlines()) == 1
    assert "absent.md" in res.stderr
