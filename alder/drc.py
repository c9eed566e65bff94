"""Sign-off DRC: Magic drc(full) and KLayout sky130A_mr in tap context (tap | cell | tap),
KLayout also on the lone cell, and the abutment arrays in both tools. No deck is edited, no rule is skipped."""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arrays
from . import cells as C
from .tools import KLAYOUT_DRC, magic, run, write_atomic

DRC_DIR = C.BUILD / "drc"


def magic_drc(gds: Path, top: str, work: Path) -> tuple[int, dict[str, int]]:
    """Magic drc(full) on the flattened top cell; return (total, {rule: count})."""
    work.mkdir(parents=True, exist_ok=True)
    script = work / f"{top}.magic_drc.tcl"
    script.write_text(f"""
gds read {gds}
load {top}
select top cell
flatten {top}_flat
load {top}_flat
select top cell
expand
drc style drc(full)
drc on
drc check
drc catchup
set n [drc listall count total]
if {{[llength $n] == 1}} {{set t $n}} else {{set t 0; foreach {{c k}} $n {{incr t $k}}}}
puts "ALDER-DRC-TOTAL $t"
foreach {{why boxes}} [drc listall why] {{ puts "ALDER-DRC-WHY [llength $boxes] $why" }}
quit -noprompt
""")
    out = magic(script, work, work / f"{top}.magic_drc.log")
    m = re.search(r"ALDER-DRC-TOTAL (\d+)", out)
    if not m:
        raise RuntimeError(f"Magic DRC gave no count for {gds} (see {work}/{top}.magic_drc.log)")
    rules: dict[str, int] = {}
    for w in re.finditer(r"ALDER-DRC-WHY (\d+) (.*)", out):
        rules[w.group(2).strip()] = rules.get(w.group(2).strip(), 0) + int(w.group(1))
    total = int(m.group(1))
    if total == 0 and rules:
        total = sum(rules.values())
    return total, rules


def klayout_drc(gds: Path, top: str, work: Path) -> tuple[int, dict[str, int]]:
    """KLayout sky130A_mr.drc with feol, beol and offgrid; return (items, {rule: count})."""
    work.mkdir(parents=True, exist_ok=True)
    report = work / f"{top}.klayout.lyrdb"
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds}", "-rd", f"topcell={top}",
         "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
         "-rd", "thr=1"], work, work / f"{top}.klayout.log")
    if not report.is_file():
        raise RuntimeError(f"KLayout wrote no report for {gds}")
    root = ET.parse(report).getroot()
    rules: dict[str, int] = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return sum(rules.values()), rules


def check_cell(name: str) -> dict:
    t0 = time.time()
    cell = C.load_cell(name)
    work = DRC_DIR / name
    ctx = arrays.context(name, work)
    mt, mr = magic_drc(ctx, f"ctx_{name}", work)
    kct, kcr = klayout_drc(ctx, f"ctx_{name}", work)
    from .gds import GDS_DIR
    kt, kr = klayout_drc(GDS_DIR / f"{cell.full}.gds", cell.full, work)
    return {"cell": name, "magic": mt, "magic_rules": mr, "klayout": kt, "klayout_rules": kr,
            "klayout_ctx": kct, "klayout_ctx_rules": kcr, "seconds": round(time.time() - t0, 2)}


def check_abutment(names: list[str]) -> dict:
    work = DRC_DIR / "abutment"
    gds = arrays.abutment(names, work)
    mt, mr = magic_drc(gds, "abut_all", work)
    kt, kr = klayout_drc(gds, "abut_all", work)
    return {"magic": mt, "magic_rules": mr, "klayout": kt, "klayout_rules": kr}


def check_pair(pair: tuple[str, str]) -> dict:
    a, b = pair
    work = DRC_DIR / "pairs"
    gds = arrays.pair(a, b, work)
    top = f"pair_{a}__{b}"
    mt, mr = magic_drc(gds, top, work)
    kt, kr = klayout_drc(gds, top, work)
    return {"pair": f"{a}|{b}", "magic": mt, "klayout": kt, "magic_rules": mr, "klayout_rules": kr}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Sign-off DRC (Magic in tap context, KLayout lone cell).")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--abut-all", action="store_true", help="check every ordered pair")
    ap.add_argument("-j", type=int, default=0)
    a = ap.parse_args(argv)
    from .tools import cores
    jobs = a.j or cores()
    names = a.cells or C.cell_names()
    if a.abut_all:
        pairs = [(x, y) for x in names for y in names]
        with ThreadPoolExecutor(jobs) as ex:
            res = list(ex.map(check_pair, pairs))
        bad = [r for r in res if r["magic"] or r["klayout"]]
        for r in bad:
            print(f"abut {r['pair']:24s} magic {r['magic']} klayout {r['klayout']} {r['magic_rules']} {r['klayout_rules']}")
        print(f"abut-all: {len(res)} ordered pairs, {len(bad)} with errors")
        write_atomic(DRC_DIR / "abut_all.json", json.dumps(res, indent=1))
        summary = {"pairs": len(res), "cells": names,
                   "with_errors": {r["pair"]: {"magic": r["magic"], "klayout": r["klayout"]} for r in bad}}
        write_atomic(C.ROOT / "reports" / "abut_all.json", json.dumps(summary, indent=1) + "\n")
        return 1 if bad else 0
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(check_cell, names))
    ab = check_abutment([n for n in names if n != "tap_1"])
    fail = 0
    for r in res:
        ok = r["magic"] == 0 and r["klayout"] == 0 and r["klayout_ctx"] == 0
        fail += not ok
        print(f"drc  {r['cell']:10s} magic {r['magic']:3d}  klayout {r['klayout']:3d} "
              f"(in context {r['klayout_ctx']:3d})  {r['seconds']:6.1f} s  "
              f"{'' if ok else r['magic_rules'] | r['klayout_rules'] | r['klayout_ctx_rules']}")
    print(f"drc  abutment   magic {ab['magic']:3d}  klayout {ab['klayout']:3d}  "
          f"{'' if not (ab['magic'] or ab['klayout']) else ab['magic_rules'] | ab['klayout_rules']}")
    fail += bool(ab["magic"] or ab["klayout"])
    old = {}
    f = DRC_DIR / "results.json"
    if f.is_file():
        old = json.loads(f.read_text())
    old.setdefault("cells", {}).update({r["cell"]: r for r in res})
    old["abutment"] = ab
    write_atomic(f, json.dumps(old, indent=1))
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
