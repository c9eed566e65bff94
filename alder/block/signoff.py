"""Sign-off of the routed block (build/block/pnr): merged GDS, Magic drc(full) and KLayout
sky130A_mr, netgen LVS with power pins, STA per CI corner, Icarus gate-level sim with SDF.

    .venv/bin/python -m alder.block.signoff [gds drc lvs sta sim png ...]   # default: all

Results go to build/block/signoff/<step>.json; alder.block.report writes reports/block.md.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

from alder import drc as DRC
from alder import lvs as LVS
from alder.block import flow as F
from alder.block import netlist as NL
from alder.tools import NETGEN_SETUP, SKY130A, magic, run, write_atomic

ROOT = Path(__file__).resolve().parents[2]
PNR = F.OUT_DIR
SIGN = ROOT / "build/block/signoff"
CELL_GDS = ROOT / "build/gds/alder_sc.gds"
CDL = ROOT / "cdl/alder_sc.cdl"
TOP = NL.TOP


def _need(p: Path, what: str) -> Path:
    if not p.is_file():
        raise FileNotFoundError(f"{p}: missing ({what})")
    return p


def _save(step: str, res: dict) -> dict:
    write_atomic(SIGN / f"{step}.json", json.dumps(res, indent=2) + "\n")
    return res


# ------------------------------------------------------------------- GDS --
def merge_gds() -> dict:
    """Magic: the kit technology LEF (vias), our cells' GDS, then the routed DEF -> block.gds."""
    work = SIGN / "gds"
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{TOP}.gds"
    tmp = work / f"{TOP}.gds.tmp.gds"
    script = work / "merge.tcl"
    script.write_text(f"""
gds readonly true
gds rescale false
gds read {_need(CELL_GDS, 'make gds')}
lef read {F.smoke.TECH_LEF}
def read {_need(PNR / 'block.def', 'python -m alder.block.flow')}
load {TOP}
select top cell
gds write {tmp}
quit -noprompt
""")
    log = magic(script, work, work / "merge.log")
    if not tmp.is_file():
        raise RuntimeError(f"Magic wrote no GDS (see {work}/merge.log)")
    tmp.replace(out)
    return _save("gds", {"gds": str(out), "bytes": out.stat().st_size,
                         "warnings": [ln for ln in log.splitlines() if "rror" in ln][:20]})


# ------------------------------------------------------------------- DRC --
def drc() -> dict:
    gds = _need(SIGN / "gds" / f"{TOP}.gds", "signoff gds")
    work = SIGN / "drc"
    t0 = time.monotonic()
    mt, mr = DRC.magic_drc(gds, TOP, work)
    t1 = time.monotonic()
    kt, kr = DRC.klayout_drc(gds, TOP, work)
    return _save("drc", {"magic": mt, "magic_rules": mr, "klayout": kt, "klayout_rules": kr,
                         "magic_s": round(t1 - t0, 1), "klayout_s": round(time.monotonic() - t1, 1)})


# ------------------------------------------------------------------- LVS --
def lvs() -> dict:
    gds = _need(SIGN / "gds" / f"{TOP}.gds", "signoff gds")
    work = SIGN / "lvs"
    lay = LVS.extract(gds, TOP, work)
    src = _need(PNR / "block_pwr.v", "flow netlist with power pins")
    report = work / "lvs.report"
    script = work / "lvs.tcl"
    script.write_text(f"""
set lay [readnet spice {lay}]
set src [readnet spice {CDL}]
readnet verilog {src} $src
lvs "$lay {TOP}" "$src {TOP}" {NETGEN_SETUP} {report} -json
quit
""")
    out = run(["netgen", "-batch", "source", str(script)], work, work / "netgen.log")
    text = report.read_text() if report.is_file() else ""
    unique = "Circuits match uniquely." in text
    bad = ("Netlists do not match" in text or "Circuits do not match" in text
           or "Property errors were found" in text)
    final = text[text.rfind("Subcircuit summary"):] if "Subcircuit summary" in text else text[-3000:]
    pins = re.findall(r"(?m)^Cell pin lists are equivalent\.", text)
    return _save("lvs", {"match": unique and not bad, "report": str(report),
                         "top_summary": final[:4000], "pin_lists_equivalent": len(pins),
                         "netgen_tail": out.splitlines()[-15:]})


# ------------------------------------------------------------------- STA --
sys.path.insert(0, str(ROOT / "tech"))
import corners as CORNERS  # noqa: E402

STA = SIGN / "sta"
SDC = ROOT / "flow/block/block.sdc"
LIB_DIR = ROOT / "lib"
LV_LIB_DIR = ROOT / "build/block/lib_lv"     # VDDL-register cells at the VDDL-domain corners
CELL_LEF = ROOT / "lef/alder_sc.lef"
CELL_V = ROOT / "verilog/alder_sc.v"
ALIAS_SUFFIX = "__vddl"                       # STA/sim name of a cell powered from VDDL
RCX_RULES = Path("/opt/orfs/flow/platforms/sky130hd/rcx_patterns.rules")   # sky130 BEOL RC rules
TT_CORNER = "alder_sc__tt_027C_1v80_lv1v20"


def lv_cells() -> list[str]:
    """Signal cells the VDDL register uses (their Liberty at VDDL gets the alias name)."""
    return sorted({m for name, m, _ in NL.netlist().insts if name.startswith(NL.LV_PREFIX)})


def used_masters() -> set[str]:
    """Signal cells of the block netlist (Liberty needed)."""
    return {m for _, m, _ in NL.netlist().insts}


def lv_only() -> set[str]:
    """Cells used only inside the VDDL register (their Liberty comes from lib_lv)."""
    outside = {m for name, m, _ in NL.netlist().insts if not name.startswith(NL.LV_PREFIX)}
    return set(lv_cells()) - outside


def vddl_corner(c) -> str:
    return CORNERS.Corner(c.proc, c.temp, c.vddl, c.vddl).name


def _rename_library(text: str, new: str) -> str:
    return re.sub(r"(?m)^(\s*library\s*\()\s*\"?[\w.]+\"?\s*(\))", rf"\g<1>{new}\g<2>", text, count=1)


def _alias_cells(text: str, cells: list[str]) -> str:
    for c in cells:
        text = re.sub(rf'(cell\s*\(\s*"?){c}("?\s*\))', rf"\g<1>{c}{ALIAS_SUFFIX}\g<2>", text)
    return text


def alias_lef(cells: list[str]) -> str:
    src = CELL_LEF.read_text()
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    for c in cells:
        m = re.search(rf"(?ms)^MACRO {c}\n.*?^END {c}\n", src)
        if not m:
            raise RuntimeError(f"{CELL_LEF}: no MACRO {c}")
        out.append(m.group(0).replace(c, c + ALIAS_SUFFIX))
    return "\n".join(out) + "END LIBRARY\n"


def alias_verilog(cells: list[str]) -> str:
    src = CELL_V.read_text()
    out = ["`timescale 1ns / 1ps"]
    for c in cells:
        m = re.search(rf"(?ms)^`celldefine\nmodule {c} \(.*?^endmodule\n`endcelldefine\n", src)
        if not m:
            raise RuntimeError(f"{CELL_V}: no module {c}")
        out.append(m.group(0).replace(f"module {c} ", f"module {c}{ALIAS_SUFFIX} "))
    return "\n".join(out)


def sta_libs(c) -> list[Path]:
    """Liberty files of one CI corner: lib/ (every cell the chain uses), and the
    VDDL-register cells at that corner's VDDL (cells renamed with ALIAS_SUFFIX)."""
    STA.mkdir(parents=True, exist_ok=True)
    libs = [_need(LIB_DIR / f"{c.name}.lib", "make lib")]
    text = libs[0].read_text()
    missing = sorted(m for m in used_masters() - lv_only() if f'cell ("{m}")' not in text)
    if missing:
        raise FileNotFoundError(f"{libs[0]}: no Liberty for {', '.join(missing)} (make lib)")
    lv = _need(LV_LIB_DIR / f"{vddl_corner(c)}.lib", "VDDL-domain Liberty (alder.char --corners vddl_domain)")
    lv_out = STA / f"{vddl_corner(c)}__alias.lib"
    write_atomic(lv_out, _alias_cells(_rename_library(lv.read_text(), f"{vddl_corner(c)}__alias"), lv_cells()))
    return libs + [lv_out]


def extract_spef() -> Path:
    """OpenRCX on the routed block with the sky130 BEOL rules -> block.spef."""
    STA.mkdir(parents=True, exist_ok=True)
    spef = STA / f"{TOP}.spef"
    script = STA / "rcx.tcl"
    script.write_text(f"""
read_db {_need(PNR / 'block.odb', 'routed block')}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {_need(RCX_RULES, 'sky130 RC rules')}
write_spef {spef}.tmp
""")
    run(["openroad", "-exit", "-no_init", str(script)], STA, STA / "rcx.log")
    Path(f"{spef}.tmp").replace(spef)
    return spef


def _sta_script(c, spef: Path, sdf: Path, power: bool) -> str:
    cells = lv_cells()
    lef = STA / "vddl_alias.lef"
    write_atomic(lef, alias_lef(cells))
    libs = "\n".join(f"read_liberty {p}" for p in sta_libs(c))
    pwr = "report_power\n" if power else ""
    return f"""
read_db {PNR / 'block.odb'}
read_lef {lef}
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  set m [[$inst getMaster] getName]
  if {{[string match {NL.LV_PREFIX}* [$inst getName]] && [lsearch {{{' '.join(cells)}}} $m] >= 0}} {{
    $inst swapMaster [[ord::get_db] findMaster ${{m}}{ALIAS_SUFFIX}]
  }}
}}
{libs}
read_sdc {SDC}
read_spef {spef}
puts "ALDER-STA setup_ws [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "ALDER-STA hold_ws [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "ALDER-STA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "ALDER-STA hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_check_types -max_slew -max_capacitance -violators
{pwr}write_sdf -divider / -digits 4 -include_typ {sdf}
"""


def sta() -> dict:
    spef = extract_spef()
    res = {"spef": str(spef), "corners": {}}
    for c in CORNERS.CI:
        try:
            libs = sta_libs(c)
        except FileNotFoundError as e:          # a corner whose Liberty is not built yet
            res["corners"][c.name] = {"missing": str(e)}
            continue
        sdf = STA / f"{c.name}.sdf"
        script = STA / f"{c.name}.tcl"
        script.write_text(_sta_script(c, spef, sdf, power=(c.name == TT_CORNER)))
        out = run(["openroad", "-exit", "-no_init", str(script)], STA, STA / f"{c.name}.log")
        vals = dict(re.findall(r"(?m)^ALDER-STA (\w+) (\S+)", out))
        r = {k: float(v) for k, v in vals.items()}
        r["vddl_lib"] = vddl_corner(c)
        r["unlinked"] = len(re.findall(r"STA-\d+\] .*not found|no liberty cell", out))
        m = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", out)
        if m:
            r["power_W"] = {"internal": float(m.group(1)), "switching": float(m.group(2)),
                            "leakage": float(m.group(3)), "total": float(m.group(4))}
        res["corners"][c.name] = r
    return _save("sta", res)


# ------------------------------------------------------------------- sim --
SIM = SIGN / "sim"
PERIOD_NS = 40
PATTERN_A = 0xA5C3          # register value captured through the converters
PATTERN_B = 0x5A3C          # loaded while enable is low: must not reach the chain
SCAN_IN = 0x9E61            # shifted in through si while the captured bits shift out
SIM_CORNER = TT_CORNER


def _bits(v: int) -> list[int]:
    return [(v >> i) & 1 for i in range(NL.NBITS)]


def testbench(sdf: Path | None) -> str:
    """Load the VDDL register (A), capture through the converters, load B with enable low and
    clock (nothing may change), shift 16 bits out (checking so, so_r, lq) while SCAN_IN goes
    in, hold with enable low during shift, then shift SCAN_IN out and check it."""
    bits = NL.plan()
    cap = NL.expected_capture(bits, _bits(PATTERN_A), 1)
    sin = _bits(SCAN_IN)
    T, h = PERIOD_NS, PERIOD_NS // 2
    L = ["`timescale 1ns / 1ps", "module tb;",
         f"  reg [{NL.NBITS - 1}:0] din; reg lclk, clk, en, ctl, se, si;",
         "  wire so, so_r, lq, hi, lo;", "  integer errors = 0, checks = 0;",
         f"  {TOP} dut (.din(din), .lclk(lclk), .clk(clk), .en(en), .ctl(ctl), .se(se), .si(si),",
         "    .so(so), .so_r(so_r), .lq(lq), .hi(hi), .lo(lo));",
         "  task check(input v, input e, input [8*24-1:0] what); begin",
         "    checks = checks + 1;",
         "    if (v !== e) begin errors = errors + 1;",
         '      $display("MISMATCH t=%0t %0s got %b want %b", $time, what, v, e); end',
         "  end endtask",
         f"  task pulse_clk; begin #{h} clk = 1; #{h} clk = 0; #2; end endtask",
         f"  task pulse_lclk; begin #{h} lclk = 1; #{h} lclk = 0; #2; end endtask",
         "  initial begin"]
    if sdf:
        L.append(f'    $sdf_annotate("{sdf}", dut);')
    L += ["    din = 0; lclk = 0; clk = 0; en = 0; ctl = 1; se = 0; si = 0;",
          f"    #{T};",
          f"    din = 16'h{PATTERN_A:04x}; pulse_lclk;",
          "    en = 1; pulse_clk;                     // capture through the converters",
          f"    check(lq, 1'b{_bits(PATTERN_A)[NL.LQ_BIT]}, \"lq after capture\");",
          f"    din = 16'h{PATTERN_B:04x}; pulse_lclk;    // new register value",
          "    en = 0; pulse_clk; pulse_clk; pulse_clk; // enable low: chain holds",
          f"    check(lq, 1'b{_bits(PATTERN_A)[NL.LQ_BIT]}, \"lq held\");",
          "    se = 1; en = 1;"]
    for k in range(NL.NBITS):
        L.append(f"    si = 1'b{sin[k]}; #1; check(so, 1'b{cap[NL.NBITS - 1 - k]}, \"so shift {k}\");")
        L.append("    #0 pulse_clk;")
        L.append(f"    check(so_r, 1'b{cap[NL.NBITS - 1 - k]}, \"so_r shift {k}\");")
        if k == 7:
            L.append("    en = 0; pulse_clk; pulse_clk; en = 1;   // enable low mid-shift: hold")
    # after 16 shifts chain bit j holds sin[15-j]; so = chain[15] = sin[0]
    for k in range(NL.NBITS):
        L.append(f"    #1; check(so, 1'b{sin[k]}, \"scan-in out {k}\"); #0 pulse_clk;")
    L += ["    check(hi, 1'b1, \"tie hi\"); check(lo, 1'b0, \"tie lo\");",
          '    $display("ALDER-SIM checks=%0d errors=%0d", checks, errors);',
          "    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def sim() -> dict:
    SIM.mkdir(parents=True, exist_ok=True)
    sdf = _need(STA / f"{SIM_CORNER}.sdf", "STA step (SDF)")
    netlist = _need(PNR / "block.v", "routed netlist")
    alias_v = SIM / "vddl_alias.v"
    write_atomic(alias_v, alias_verilog(lv_cells()))
    v = netlist.read_text()
    for c in lv_cells():                      # the VDDL-register instances use the alias models
        v = re.sub(rf"(?m)^(\s*){c}(\s+{NL.LV_PREFIX}\w+)", rf"\g<1>{c}{ALIAS_SUFFIX}\g<2>", v)
    net_v = SIM / "block_sim.v"
    write_atomic(net_v, v)
    res = {}
    for mode, s in (("sdf", sdf), ("zero_delay", None)):
        tb = SIM / f"tb_{mode}.v"
        write_atomic(tb, testbench(s))
        vvp = SIM / f"tb_{mode}.vvp"
        run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(vvp), "-s", "tb", str(tb), str(net_v),
             str(alias_v), str(CELL_V)], SIM, SIM / f"iverilog_{mode}.log")
        out = run(["vvp", "-n", str(vvp)], SIM, SIM / f"vvp_{mode}.log")
        m = re.search(r"ALDER-SIM checks=(\d+) errors=(\d+)", out)
        res[mode] = {"checks": int(m.group(1)) if m else 0, "errors": int(m.group(2)) if m else -1,
                     "mismatches": [ln for ln in out.splitlines() if ln.startswith("MISMATCH")][:10],
                     "sdf_errors": len(re.findall(r"(?m)^(SDF ERROR|Error)", out)),
                     "sdf_warnings": len(re.findall(r"(?m)^SDF WARNING", out))}
    res["sdf_file"] = str(sdf)
    return _save("sim", res)


# ------------------------------------------------------------------- PNG --
LYP = SKY130A / "libs.tech/klayout/tech/sky130A.lyp"


def png() -> dict:
    """Layout picture of the merged GDS (KLayout, kit layer colours) -> build/block/block.png."""
    gds = _need(SIGN / "gds" / f"{TOP}.gds", "signoff gds")
    out = ROOT / "build/block/block.png"
    script = SIGN / "render.py"
    script.write_text(f"""
import pya
v = pya.LayoutView()
v.load_layout({str(gds)!r}, 0)
v.load_layer_props({str(LYP)!r})
v.max_hier()
v.zoom_fit()
v.save_image({str(out) + '.tmp.png'!r}, 1600, 1200)
""")
    run(["klayout", "-zz", "-r", str(script)], SIGN, SIGN / "render.log")
    Path(str(out) + ".tmp.png").replace(out)
    return _save("png", {"png": str(out), "bytes": out.stat().st_size})


# ----------------------------------------------------------------- wells --
NWELL = (64, 20)
NWELL_SPACING = 1.27        # sky130 nwell.2a: n-well to n-well spacing (different potential)


def wells() -> dict:
    """The n-wells of the merged GDS as merged regions (full-width strips, one per row pair):
    the VDDL pair's strip and its distance to the neighbouring VDDH strips."""
    import gdstk
    gds = _need(SIGN / "gds" / f"{TOP}.gds", "signoff gds")
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.top_level() if c.name == TOP)
    polys = top.get_polygons(layer=NWELL[0], datatype=NWELL[1])
    merged = gdstk.boolean(polys, [], "or")
    boxes = sorted((tuple(round(v, 3) for v in (*p.bounding_box()[0], *p.bounding_box()[1])) for p in merged),
                   key=lambda b: b[1])
    rail = F.vddl_rail_y()
    lv = [b for b in boxes if b[1] < rail < b[3]]
    others = [b for b in boxes if b not in lv]
    gaps = [round(max(o[1] - l[3], l[1] - o[3]), 3) for l in lv for o in others
            if o[0] < l[2] and l[0] < o[2]]
    return _save("wells", {"nwell_regions": boxes, "vddl_regions": lv, "min_gap_um": min(gaps) if gaps else None,
                           "nwell_spacing_rule_um": NWELL_SPACING,
                           "ok": len(lv) == 1 and bool(gaps) and min(gaps) > NWELL_SPACING})


STEPS = {"gds": merge_gds, "wells": wells, "drc": drc, "lvs": lvs, "sta": sta, "sim": sim, "png": png}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("steps", nargs="*", default=list(STEPS))
    a = ap.parse_args(argv)
    ok = True
    for s in a.steps:
        if s not in STEPS:
            raise SystemExit(f"unknown step {s!r}; known: {', '.join(STEPS)}")
        t0 = time.monotonic()
        r = STEPS[s]()
        print(f"== {s} ({time.monotonic() - t0:.0f} s)")
        print(json.dumps({k: v for k, v in r.items() if k not in ("top_summary",)}, indent=2)[:3000])
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
