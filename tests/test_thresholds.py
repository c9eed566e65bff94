"""Threshold policy: pfets are hvt unless a measured delay needs otherwise, and then the device is
listed in its cell.toml [thresholds] with the measured reason. Checked on every cell that carries
the table (the issue-12 converters must); reads committed files only."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUST = ("lsdcvs_1", "lsdcvs_2")
_VT = {"": "svt", "_hvt": "hvt", "_lvt": "lvt"}


def devices(cdl_text: str) -> dict[str, tuple[str, str]]:
    """{device base name (XM and a _<finger> suffix stripped): (nfet|pfet, vt)}"""
    out = {}
    for ln in cdl_text.splitlines():
        m = re.match(r"^XM(\w+?)(?:_\d+)?\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet)_01v8(_hvt|_lvt)?\b", ln)
        if m:
            out[m.group(1)] = (m.group(2), _VT[m.group(3) or ""])
    return out


def violations(cdl_text: str, toml_text: str, where: str) -> list[str]:
    table = tomllib.loads(toml_text).get("thresholds", {})
    devs = devices(cdl_text)
    bad = []
    for name, (kind, vt) in devs.items():
        if kind == "pfet" and vt != "hvt":
            if name not in table:
                bad.append(f"{where}: pfet {name} is {vt}, not listed in [thresholds]")
            elif table[name].get("vt") != vt:
                bad.append(f"{where}: pfet {name} is {vt}, [thresholds] says {table[name].get('vt')}")
    for name, entry in table.items():
        if name not in devs:
            bad.append(f"{where}: [thresholds] lists {name}, no such device")
        elif devs[name][1] != entry.get("vt"):
            bad.append(f"{where}: {name} is {devs[name][1]}, [thresholds] says {entry.get('vt')}")
        if not re.search(r"\d", str(entry.get("reason", ""))):
            bad.append(f"{where}: {name}: reason carries no measured figure")
    return bad


def _cells_with_table():
    return sorted(p.parent.name for p in (ROOT / "cells").glob("*/cell.toml")
                  if "thresholds" in tomllib.loads(p.read_text()) or p.parent.name in MUST)


@pytest.mark.parametrize("cell", _cells_with_table())
def test_non_hvt_pfets_are_listed_with_a_measured_reason(cell):
    folder = ROOT / "cells" / cell
    toml = (folder / "cell.toml").read_text()
    assert "thresholds" in tomllib.loads(toml), f"{folder / 'cell.toml'}: no [thresholds] table"
    assert not violations((folder / f"alder_sc__{cell}.cdl").read_text(), toml, cell)


def test_damaged_copies_fail():
    folder = ROOT / "cells" / "lsdcvs_1"
    cdl, toml = (folder / "alder_sc__lsdcvs_1.cdl").read_text(), (folder / "cell.toml").read_text()
    svt_out = cdl.replace("X P VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "X P VPWR VPB sky130_fd_pr__pfet_01v8")
    assert svt_out != cdl
    assert any("PO is svt" in v for v in violations(svt_out, toml, "x"))
    unlisted = re.sub(r"(?m)^PIA = .*\n", "", toml)
    assert any("PIA is lvt" in v for v in violations(cdl, unlisted, "x"))
    no_figure = re.sub(r'(?m)^(N5 = \{ vt = "lvt", reason = ")[^"]*"', r'\1because"', toml)
    assert any("N5: reason" in v for v in violations(cdl, no_figure, "x"))
