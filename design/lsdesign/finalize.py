"""Write cells/ls*/ (cell.toml + CDL) from the optimizer results in build/lsdesign/opt/.

    python -m design.lsdesign.finalize

lsnand2_1 / lsnor2_1: both the DCVS-based and the STR1-based variant are
optimized; the variant is chosen here from the measured tt figures at both VDDL
points (the corner-picked design of each variant, full swing at all corners first,
then the mean worst-edge delay over VDDL 1.2 / 0.9 V), and the reason is written
to build/lsdesign/choice.json for reports/ls_sizing.md.
"""
from __future__ import annotations

import json
import math
import sys

from . import topo
from .bench import ROOT, BUILD

ALL = ["lsdcvs_1", "lsdcvs_2", "lspg_1", "lsstr1_1", "lsstr5_1", "lsstr6_1", "lsstr6_2",
         "lsnand2_1", "lsnor2_1"]


def shipped() -> list[str]:
    """Cells committed under cells/ (only designs holding full swing at all 16 corners)."""
    return [c for c in ALL if (ROOT / "cells" / c / f"alder_sc__{c}.cdl").exists()]


CELLS = shipped()
VARIANTS = {"lsnand2_1": ["lsnand2_1@dcvs", "lsnand2_1@str1"],
            "lsnor2_1": ["lsnor2_1@dcvs", "lsnor2_1@str1"]}
DESCR = {
    "lsdcvs_1": "Level converter VDDL->VDDH, DCVS (Kulkarni & Sylvester Fig. 2a), X = A, drive 1",
    "lsdcvs_2": "Level converter VDDL->VDDH, DCVS (Fig. 2a), X = A, drive 2",
    "lspg_1": "Level converter VDDL->VDDH, pass gate + keeper (PG, Fig. 2b), X = !A",
    "lsstr1_1": "Level converter VDDL->VDDH, split keeper (STR1, Fig. 2c), X = !A",
    "lsstr5_1": "Level converter VDDL->VDDH, boosted pass-gate gate (STR5, Fig. 2g), X = !A",
    "lsstr6_1": "Level converter VDDL->VDDH, STR1 + STR5 (STR6, Fig. 2h), X = !A, drive 1",
    "lsstr6_2": "Level converter VDDL->VDDH, STR1 + STR5 (STR6, Fig. 2h), X = !A, drive 2",
    "lsnand2_1": "Level-converting NAND2 (Fig. 8c/9), inputs at VDDL, X = !(A&B) at VDDH",
    "lsnor2_1": "Level-converting NOR2, inputs at VDDL, X = !(A|B) at VDDH",
}


def load(name: str) -> dict:
    return json.loads((BUILD / "opt" / f"{name.replace('@', '_')}.json").read_text())


def picked_summary(o: dict) -> dict:
    pk = o["pick"]
    cand = next(c for c in pk["candidates"] if c["x"] == pk["picked"])
    return {"all_ok": pk["picked_all_ok"], "tt_mean_delay": cand["summary"]["tt_mean_delay"],
            "fails": cand["summary"]["fails"], "x": pk["picked"]}


def choose(cell: str) -> tuple[str, dict]:
    vs = VARIANTS.get(cell)
    if not vs:
        return cell, {}
    s = {}
    for v in vs:
        try:
            s[v] = picked_summary(load(v))
        except FileNotFoundError:
            pass
    order = sorted(s, key=lambda v: (not s[v]["all_ok"], s[v]["tt_mean_delay"] or 1e9))
    return order[0], {"variants": s, "chosen": order[0]}


def sites_estimate(t: topo.Topo, x: dict) -> int:
    """Rough width: a column (0.48) per nfet/pfet finger pair, the long gates' extra
    length, C_buf, diffusion breaks between unshared nets, plus the VDDL strip site."""
    nn = npf = 0
    extra = 0.0
    for d in t.devs:
        fl, wf, l, nf = topo.resolve(t, x, d)
        if d.cap:
            extra += l + 0.5
            continue
        if d.kind == "n":
            nn += nf
        else:
            npf += nf
        extra += max(0.0, l - 0.15) * nf
    cols = max(nn, npf)
    width = 0.48 * cols + extra + 0.48 * 2 + 0.48   # breaks + VDDL site
    return max(4, math.ceil(width / 0.48))


def write_cell(cell: str, variant: str, x: dict) -> None:
    t = topo.all_topos()[variant]
    full = f"alder_sc__{cell}"
    d = ROOT / "cells" / cell
    d.mkdir(parents=True, exist_ok=True)
    body = topo.subckt(t, x, full)
    wn, wp, area = topo.total_width(t, x)
    head = [f"* {full}: schematic netlist and sizing (source of truth for LVS and simulation).",
            f"* {DESCR[cell]}.",
            f"* Topology: {t.desc}. Sized by design/lsdesign/explore.py (ngspice grid, SKY130 Fig. 1 bench),",
            "* corner-picked for full swing at all 16 corners of tech/corners.py FULL.",
            "* w and l in um. Bodies: nfet on VNB, every pfet on VPB (= VDDH), also VDDL-sourced ones.",
            f"* Total nfet W {wn:.2f} um, pfet W {wp:.2f} um, gate area {area:.3f} um^2."]
    (d / f"{full}.cdl").write_text("\n".join(head) + "\n" + body)
    pins = "".join(
        f'\n[[pins]]\nname = "{p}"\ndirection = "input"\nrelated_power_pin = "VDDL"\n'
        f'related_ground_pin = "VGND"\nlevel_shifter_data_pin = true\n' for p in t.inputs)
    pins += (f'\n[[pins]]\nname = "X"\ndirection = "output"\nfunction = "{t.function}"\n'
             f'related_power_pin = "VPWR"\nrelated_ground_pin = "VGND"\n')
    sites = f"{sites_estimate(t, x)}   # estimate from the schematic; layout may revise it"
    old = d / "cell.toml"
    if old.exists() and "sites = " in old.read_text():      # keep a layout-revised site count
        sites = old.read_text().split("sites = ")[1].splitlines()[0]
    toml = (f'# {full}: cell description (pins, function, generator).\n'
            f'name = "{cell}"\ndescription = "{DESCR[cell]}"\nkind = "levelshifter"\n'
            f'level_shifter_type = "LH"\ngenerator = "magic"\n'
            f'sites = {sites}\n'
            f'supplies = ["VPWR", "VGND", "VPB", "VNB", "VDDL"]\n' + pins)
    (d / "cell.toml").write_text(toml)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    choices = {}
    for cell in a.cells or ALL:
        try:
            variant, info = choose(cell)
            o = load(variant)
        except FileNotFoundError:
            print(cell, "not sized")
            continue
        if info:
            choices[cell] = info
        if not o["pick"]["picked_all_ok"]:
            # a design that does not hold full swing at every corner is not shipped (an existing
            # cells/<cell> is left alone: remove it by hand)
            print(cell, "<-", variant, "NOT shipped (fails at some corner)")
            continue
        write_cell(cell, variant, o["pick"]["picked"])
        print(cell, "<-", variant)
    (BUILD / "choice.json").write_text(json.dumps(choices, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
