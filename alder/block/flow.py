"""Place and route the block (issue 6) with OpenROAD: own Tcl scripts (flow/block/), the
smoke flow's approach extended with a VDDL row pair and a VDDL grid.

    .venv/bin/python -m alder.block.flow [--stop groute] [--out DIR]

Why own scripts and not ORFS: the smoke flow already routes our cells at 0 DRVs with a handful
of commands, the VDDL register is placed by hand into a row pair that leaves the placer's row
set, and VDDL needs odb edits (rail, straps, pin vias) between stages; ORFS would need a
platform folder plus hooks at the same points.

Floorplan (all from tech/template.py and the constants below): rows alternate R0/MX from
ROW_0, so rows 2k and 2k+1 share their VPWR rail and n-well. Rows LV_ROWS (one such pair)
hold the VDDL register: their shared rail is a VDDL met1 rail, their n-well is separated
from the VDDH rows' n-wells by the two p-well halves (checked in alder.block.checks).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from alder import smoke
from alder.block import netlist as NL
from alder.cells import layout_cells, load_cell
from alder.tools import require

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tech"))
import template as T  # noqa: E402

FLOW_TCL = ROOT / "flow/block/flow.tcl"
OUT_DIR = ROOT / "build/block/pnr"
H, SW = T.ROW_HEIGHT, T.SITE_WIDTH

CORE_SITES = 140                 # core width in sites
N_ROWS = 12                      # rows in the core (10 VDDH + the VDDL pair)
LV_ROWS = (2, 3)                 # the VDDL row pair (R0 row, MX row above it)
MARGIN_X_SITES = 17              # die edge to core, in sites (8.16 um: room for VDDL met4)
MARGIN_Y_ROWS = 3                # die edge to core, in rows (9.99 um)
LV_FLOPS_PER_TAP = 2             # register flops between two taps in a VDDL row
DENSITY = 0.7                    # global placement target density
M4_W, M4_PITCH, M4_OFFSET = 1.6, 20.0, 5.0    # VPWR/VGND met4 stripes (pdngen)
STRAP_W = 0.30                   # VDDL met3 strap width (met3 minimum width, on a met3 track)
VDDL_M4_W = 1.6                  # VDDL met4 stripes at both core sides
VDDL_M4_FROM_CORE = 4.0          # their centre, outside the core edge
STRAP_EXT = 5.0                  # straps run this far past the core edges
M4_VIA_DX = (0.0,)               # M3M4 vias per strap/stripe crossing (x offsets)
VDDL_M4_EXT = 0.5                # VDDL met4 stripes run this far past the outer straps
STACK_CLEAR = 0.3                # a VPWR/VGND via-stack shape this close to a VDDL pin goes
STACK_RADIUS = 1.0               # ... with the rest of its stack (shapes centred this close)


def core_box() -> tuple[float, float, float, float]:
    x0, y0 = MARGIN_X_SITES * SW, MARGIN_Y_ROWS * H
    return (round(x0, 3), round(y0, 3), round(x0 + CORE_SITES * SW, 3), round(y0 + N_ROWS * H, 3))


def die_box() -> tuple[float, float, float, float]:
    x0, y0, x1, y1 = core_box()
    return (0.0, 0.0, round(x1 + x0, 3), round(y1 + y0, 3))


def row_y(k: int) -> float:
    return round(core_box()[1] + k * H, 3)


def met3_track_near(y: float) -> float:
    off, pitch = T.TRACKS["met3"][2], T.TRACKS["met3"][3]
    return round(off + round((y - off) / pitch) * pitch, 3)


def vddl_rail_y() -> float:
    """The VDDL pair's shared VPWR rail: top of its R0 row."""
    return row_y(LV_ROWS[0] + 1)


def strap_ys() -> list[float]:
    """One VDDL met3 strap per VDDH row (mid-row, on a met3 track) and one on the VDDL rail."""
    ys = [met3_track_near(row_y(k) + H / 2) for k in range(N_ROWS) if k not in LV_ROWS]
    return sorted(ys + [vddl_rail_y()])


def _fill_run(sites: int) -> list[str]:
    out = []
    for f, w in (("fill_4", 4), ("fill_2", 2), ("fill_1", 1)):
        while sites >= w:
            out.append(f)
            sites -= w
    return out


def vddl_register_placement() -> tuple[list[tuple[str, str, float, float, str]], list[float]]:
    """{inst master x y orient} for the VDDL pair: per row tap, 2 flops, tap, ... tap, the
    row's other cells, fills to the core edge. Returns the list and the tap-column x centres."""
    n = NL.netlist()
    regs = [(name, m) for name, m, _ in n.insts if name.startswith(NL.LV_PREFIX + "reg")]
    others = [(name, m) for name, m, _ in n.insts if name.startswith(NL.LV_PREFIX) and (name, m) not in regs]
    per_row = (len(regs) + 1) // 2
    x0 = core_box()[0]
    place, tap_x = [], []
    for r, k in enumerate(LV_ROWS):
        y, orient = row_y(k), ("R0" if r == 0 else "MX")
        row_cells = regs[r * per_row:(r + 1) * per_row]
        items: list[tuple[str, str]] = []
        for i, c in enumerate(row_cells):
            if i % LV_FLOPS_PER_TAP == 0:
                items.append((f"{NL.LV_PREFIX}tap{r}_{i}", T.TAPCELL))
            items.append(c)
        items.append((f"{NL.LV_PREFIX}tap{r}_end", T.TAPCELL))
        if r == len(LV_ROWS) - 1:
            items += others
        site = 0
        for name, m in items:
            w = load_cell(m.removeprefix(T.CELL_PREFIX)).sites
            x = round(x0 + site * SW, 3)
            place.append((name, m, x, y, orient))
            if m == T.TAPCELL and r == 0:
                tap_x.append(round(x + SW / 2, 3))
            site += w
        if site > CORE_SITES:
            raise NL.BlockError(f"alder/block/flow.py: VDDL row {k} needs {site} sites > CORE_SITES {CORE_SITES}")
        for j, f in enumerate(_fill_run(CORE_SITES - site)):
            w = load_cell(f).sites
            place.append((f"{NL.LV_PREFIX}fill{r}_{j}", T.CELL_PREFIX + f, round(x0 + site * SW, 3), y, orient))
            site += w
    return place, tap_x


def _tcl_list(xs) -> str:
    return "{" + " ".join(str(x) for x in xs) + "}"


NETLIST_NAME = "netlist.v"      # the input netlist, written into the run's folder


def config_tcl(out_dir: Path) -> str:
    place, tap_x = vddl_register_placement()
    cx0, cy0, cx1, cy1 = core_box()
    fill = " ".join(T.CELL_PREFIX + f for f in smoke.FILLERS)
    lines = [
        "# generated by alder/block/flow.py - do not edit",
        f"set ::S(tech_lef) {{{smoke.TECH_LEF}}}",
        f"set ::S(cell_lef) {{{smoke.CELL_LEF}}}",
        f"set ::S(verilog) {{{out_dir / NETLIST_NAME}}}",
        f"set ::S(top) {NL.TOP}",
        f"set ::S(out) {{{out_dir}}}",
        f"set ::S(site) {T.SITE_NAME}",
        f"set ::S(die) {_tcl_list(die_box())}",
        f"set ::S(core) {_tcl_list(core_box())}",
        f"set ::S(tapcell) {T.TAPCELL}",
        f"set ::S(tap_distance) {T.TAP_DISTANCE}",
        f"set ::S(fillers) {{{fill}}}",
        f"set ::S(density) {DENSITY}",
        f"set ::S(rail_w) {T.RAIL_MET1_WIDTH}",
        f"set ::S(m4_w) {M4_W}", f"set ::S(m4_pitch) {M4_PITCH}", f"set ::S(m4_offset) {M4_OFFSET}",
        f"set ::S(lv_rows) {_tcl_list(LV_ROWS)}",
        f"set ::S(lv_prefix) {NL.LV_PREFIX}",
        "set ::S(lv_place) {" + " ".join(_tcl_list(p) for p in place) + "}",
        f"set ::S(vddl_rail) {_tcl_list((cx0, cx1, vddl_rail_y(), T.RAIL_MET1_WIDTH))}",
        f"set ::S(vddl_straps) {_tcl_list(strap_ys())}",
        f"set ::S(strap_w) {STRAP_W}",
        f"set ::S(strap_x0) {round(cx0 - STRAP_EXT, 3)}", f"set ::S(strap_x1) {round(cx1 + STRAP_EXT, 3)}",
        f"set ::S(vddl_m4) {_tcl_list((round(cx0 - VDDL_M4_FROM_CORE, 3), round(cx1 + VDDL_M4_FROM_CORE, 3)))}",
        f"set ::S(vddl_m4_w) {VDDL_M4_W}",
        f"set ::S(m4_via_dx) {_tcl_list(M4_VIA_DX)}",
        f"set ::S(vddl_m4_ext) {VDDL_M4_EXT}",
        f"set ::S(stack_clear) {STACK_CLEAR}", f"set ::S(stack_radius) {STACK_RADIUS}",
        f"set ::S(rail_stacks) {_tcl_list(tap_x)}",
        "proc alder_make_tracks {} {",
        *("  " + ln for ln in smoke.make_tracks_tcl().splitlines()),
        "}",
    ]
    return "\n".join(lines) + "\n"


def rows(log: str) -> list[tuple[int, float, float, str]]:
    return [(int(k), float(x), float(y), o) for k, x, y, o in
            re.findall(r"(?m)^ALDER-ROW (\d+) (\S+) (\S+) (\S+)$", log)]


def vddl_stages(log: str) -> dict:
    out = {}
    for stage, rest in re.findall(r"(?m)^ALDER-VDDL (\w+) (.*)$", log):
        out[stage] = {k: (int(v) if v.lstrip("-").isdigit() else v) for k, v in re.findall(r"(\w+)=(\S+)", rest)}
    return out


def power_grid(log: str) -> dict:
    """{net: {stage: ok}} from the flow's ALDER-PG lines (psm check_power_grid)."""
    out: dict = {}
    for net, stage, ok in re.findall(r"(?m)^ALDER-PG (\w+) (\w+) (ok|fail)", log):
        out.setdefault(net, {})[stage] = ok == "ok"
    return out


def run(out_dir: Path = OUT_DIR, stop: str = "end", threads: int = 2, drop_via: str = "") -> dict:
    """Run flow/block/flow.tcl in out_dir.  The input netlist is generated into
    out_dir/netlist.v (the tracked flow/block/block.v is the committed reference, never
    rewritten here; tests compare the two).  No time limit: the routers are bounded by
    iteration counts in flow/block/flow.tcl."""
    require("openroad")
    out_dir.mkdir(parents=True, exist_ok=True)
    NL.write(out_dir / NETLIST_NAME)
    cfg = out_dir / "config.tcl"
    cfg.write_text(config_tcl(out_dir))
    for stale in ("drc.rpt", "instances.tsv", "result.json", "block.def", "block.odb", "groute.odb",
                  "placed.def", "block.v", "block_pwr.v"):
        (out_dir / stale).unlink(missing_ok=True)
    env = {**os.environ, "ALDER_BLOCK_CONFIG": str(cfg), "ALDER_BLOCK_STOP": stop,
           "ALDER_BLOCK_DROP_VIA": drop_via}
    t0 = time.monotonic()
    p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(threads), str(FLOW_TCL)],
                       cwd=out_dir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
    seconds = round(time.monotonic() - t0, 1)
    log = p.stdout
    (out_dir / "openroad.log").write_text(log)
    insts = smoke.read_instances(out_dir / "instances.tsv") if (out_dir / "instances.tsv").exists() else []
    counts = Counter(i["master"].removeprefix(T.CELL_PREFIX) for i in insts)
    laid_out = sorted(c.name for c in layout_cells())
    res = {
        "stop": stop,
        "returncode": p.returncode,
        "seconds": seconds,
        "rows": rows(log),
        "cell_counts": dict(sorted(counts.items())),
        "cells_missing": [c for c in laid_out if counts.get(c, 0) == 0],
        "instances_total": len(insts),
        "vddl": vddl_stages(log),
        "power_grid": power_grid(log),
        "vddl_pins": len(re.findall(r"(?m)^ALDER-VDDL-VIA ", log)) + len(re.findall(r"(?m)^ALDER-VDDL-DROPPED ", log)),
        "vddl_pin_conflicts": int((re.findall(r"(?m)^ALDER-VDDL-PIN-CONFLICTS (\d+)", log) or [-1])[-1]),
        "vddl_stacks_cleared": len(re.findall(r"(?m)^ALDER-VDDL-STACK-CLEARED ", log)),
        "vddl_pin_vias": int((re.findall(r"(?m)^ALDER-VDDL-VIAS (\d+)", log) or [-1])[-1]),
        "gr_wirelength_um": float((re.findall(r"GRT-0018\] Total wirelength: ([\d.]+)", log) or ["nan"])[-1]),
        "gr_overflow": smoke.gr_overflow(log),
        "errors": smoke.pin_access_errors(log)[:20],
    }
    if stop == "end":
        bdef = out_dir / "block.def"
        res.update({
            "violations": smoke.violations(out_dir / "drc.rpt", log) if p.returncode == 0 else -1,
            "dr_violations_per_iter": smoke.dr_violations_per_iter(log),
            "unrouted_nets": len(smoke.unrouted_nets(bdef.read_text())) if bdef.exists() else -1,
            "wirelength_um": smoke.final_wirelength(log),
        })
    (out_dir / "result.json").write_text(json.dumps(res, indent=2) + "\n")
    return res


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--stop", choices=("groute", "end"), default="end")
    ap.add_argument("--out", type=Path, default=OUT_DIR)
    ap.add_argument("--threads", type=int, default=2)
    a = ap.parse_args(argv)
    r = run(a.out.resolve(), a.stop, threads=a.threads)
    print(json.dumps({k: v for k, v in r.items() if k != "rows"}, indent=2))
    bad = faults(r)
    for f in bad:
        print(f"alder.block.flow: FAIL {f}", file=sys.stderr)
    return 1 if bad else 0


def faults(r: dict) -> list[str]:
    """What keeps a flow run from being a routed block (the sign-off's route step says more)."""
    f = []
    if r["returncode"] != 0:
        f.append(f"openroad exited {r['returncode']} (see openroad.log in the run folder)")
    f += [f"pin access: {e}" for e in r["errors"][:3]]
    if r["stop"] == "end":
        if r.get("violations") != 0:
            f.append(f"detailed route: {r.get('violations')} violations")
        if r.get("unrouted_nets") != 0:
            f.append(f"detailed route: {r.get('unrouted_nets')} unrouted nets")
    return f


if __name__ == "__main__":
    sys.exit(main())
