"""Sign-off of the routed block (build/block/pnr): the router's own result, merged GDS, n-wells,
Magic drc(full) and KLayout sky130A_mr, netgen LVS with power pins, STA per CI corner on
OpenRCX parasitics of the corner's RC corner, Icarus gate-level sim with SDF.

    .venv/bin/python -m alder.block.signoff [route gds wells drc lvs sta sim png ...]   # default: all
        [--pnr DIR] [--out DIR]

Results go to <out>/<step>.json (default build/block/signoff), each with its "faults": the
ways the step's result misses what a signed-off block must give (faults()). The command prints
one line per fault and exits 1 if any step has one, so `make block` stops on a block that fails
DRC, LVS, STA or simulation; alder.block.report writes reports/block.md.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import sys
import time
from pathlib import Path

from alder import drc as DRC
from alder import lvs as LVS
from alder.block import flow as F
from alder.block import netlist as NL
from alder.block import spec as SP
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


def _save(sign: Path, step: str, res: dict) -> dict:
    res["faults"] = faults(step, res)
    write_atomic(sign / f"{step}.json", json.dumps(res, indent=2) + "\n")
    return res


# ----------------------------------------------------------------- route --
def route(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    """The flow's own result (alder.block.flow writes <pnr>/result.json)."""
    r = json.loads(_need(pnr / "result.json", "python -m alder.block.flow").read_text())
    keep = ("stop", "returncode", "violations", "unrouted_nets", "cells_missing", "power_grid",
            "vddl_pins", "vddl_pin_vias", "vddl_pin_conflicts", "errors")
    return _save(sign, "route", {k: r.get(k) for k in keep})


# ------------------------------------------------------------------- GDS --
def merge_gds(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    """Magic: the kit technology LEF (vias), our cells' GDS, then the routed DEF -> block.gds."""
    work = sign / "gds"
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{TOP}.gds"
    out.unlink(missing_ok=True)
    tmp = work / f"{TOP}.gds.tmp.gds"
    tmp.unlink(missing_ok=True)
    script = work / "merge.tcl"
    script.write_text(f"""
gds readonly true
gds rescale false
gds read {_need(CELL_GDS, 'make gds')}
lef read {F.smoke.TECH_LEF}
def read {_need(pnr / 'block.def', 'python -m alder.block.flow')}
load {TOP}
select top cell
gds write {tmp}
quit -noprompt
""")
    log = magic(script, work, work / "merge.log")
    if not tmp.is_file():
        raise RuntimeError(f"Magic wrote no GDS (see {work}/merge.log)")
    tmp.replace(out)
    return _save(sign, "gds", {"gds": str(out), "bytes": out.stat().st_size,
                               "warnings": [ln for ln in log.splitlines() if "rror" in ln][:20]})


# ------------------------------------------------------------------- DRC --
def drc(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    gds = _need(sign / "gds" / f"{TOP}.gds", "signoff gds")
    work = sign / "drc"
    t0 = time.monotonic()
    mt, mr = DRC.magic_drc(gds, TOP, work)
    t1 = time.monotonic()
    kt, kr = DRC.klayout_drc(gds, TOP, work)
    return _save(sign, "drc", {"magic": mt, "magic_rules": mr, "klayout": kt, "klayout_rules": kr,
                               "magic_s": round(t1 - t0, 1), "klayout_s": round(time.monotonic() - t1, 1)})


# ------------------------------------------------------------------- LVS --
# netgen's verdict on a report: alder.lvs's, the cells' own (a match is the top cell's last final
# result "Circuits match uniquely." with no mismatch, port, pin or property error anywhere)
LVS_FAULT_TEXT = LVS.LVS_FAULT_TEXT
lvs_verdict = LVS.lvs_verdict


def lvs(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    gds = _need(sign / "gds" / f"{TOP}.gds", "signoff gds")
    work = sign / "lvs"
    lay = LVS.extract(gds, TOP, work)
    src = _need(pnr / "block_pwr.v", "flow netlist with power pins")
    report = work / "lvs.report"
    report.unlink(missing_ok=True)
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
    v = lvs_verdict(text)
    final = text[text.rfind("Subcircuit summary"):] if "Subcircuit summary" in text else text[-3000:]
    pins = re.findall(r"(?m)^Cell pin lists are equivalent\.", text)
    return _save(sign, "lvs", {**v, "report": str(report),
                               "top_summary": final[:4000], "pin_lists_equivalent": len(pins),
                               "netgen_tail": out.splitlines()[-15:]})


# ------------------------------------------------------------------- STA --
sys.path.insert(0, str(ROOT / "tech"))
import corners as CORNERS  # noqa: E402

SDC = ROOT / "flow/block/block.sdc"
LIB_DIR = ROOT / "lib"
LV_LIB_DIR = ROOT / "build/block/lib_lv"     # VDDL-register cells at the VDDL-domain corners
CELL_LEF = ROOT / "lef/alder_sc.lef"
CELL_V = ROOT / "verilog/alder_sc.v"
ALIAS_SUFFIX = "__vddl"                       # STA/sim name of a cell powered from VDDL
TT_CORNER = "alder_sc__tt_027C_1v80_lv1v20"
# Interconnect corners: the kit's OpenRCX rules (calibrated against Calibre), read in place.
RC_RULES = {rc: SKY130A / f"libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre" for rc in ("min", "nom", "max")}
# Process corner -> RC corner: slow devices with the largest RC, typical with nominal, fast
# with the smallest (flow/block/spec.toml states the pairs; tests/test_block_spec.py holds
# this table and sta.json to them).
RC_OF_PROCESS = {"tt": "nom", "ss": "max", "ff": "min"}
# The lclk -> clk exceptions of block.sdc: removed for the same-edge hold measurement.
CROSSING_EXCEPTION = re.compile(r"(?m)^set_(multicycle_path|false_path)\b.*-from \[get_clocks lclk\].*$")


def rc_corner(c) -> str:
    if c.proc not in RC_OF_PROCESS:
        raise KeyError(f"alder/block/signoff.py: no RC corner for process {c.proc!r} (RC_OF_PROCESS)")
    return RC_OF_PROCESS[c.proc]


def lv_cells() -> list[str]:
    """Signal cells the VDDL register uses (their Liberty at VDDL gets the alias name)."""
    return [NL.PREFIX + m for m in NL.lv_masters()]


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


def sta_libs(c, sta_dir: Path) -> list[Path]:
    """Liberty files of one CI corner: lib/ (every cell the chain uses), and the
    VDDL-register cells at that corner's VDDL (cells renamed with ALIAS_SUFFIX)."""
    sta_dir.mkdir(parents=True, exist_ok=True)
    libs = [_need(LIB_DIR / f"{c.name}.lib", "make lib")]
    text = libs[0].read_text()
    missing = sorted(m for m in used_masters() - lv_only() if f'cell ("{m}")' not in text)
    if missing:
        raise FileNotFoundError(f"{libs[0]}: no Liberty for {', '.join(missing)} (make lib)")
    lv = _need(LV_LIB_DIR / f"{vddl_corner(c)}.lib", "VDDL-domain Liberty (make block-lib)")
    lv_text = lv.read_text()
    missing = sorted(m for m in lv_cells() if f'cell ("{m}")' not in lv_text)
    if missing:
        raise FileNotFoundError(f"{lv}: no Liberty for {', '.join(missing)} (make block-lib)")
    lv_out = sta_dir / f"{vddl_corner(c)}__alias.lib"
    write_atomic(lv_out, _alias_cells(_rename_library(lv_text, f"{vddl_corner(c)}__alias"), lv_cells()))
    return libs + [lv_out]


def extract_spef(pnr: Path, sta_dir: Path, rc: str) -> Path:
    """OpenRCX on the routed block with the kit's rules of RC corner rc -> block_<rc>.spef."""
    sta_dir.mkdir(parents=True, exist_ok=True)
    spef = sta_dir / f"{TOP}_{rc}.spef"
    spef.unlink(missing_ok=True)
    script = sta_dir / f"rcx_{rc}.tcl"
    script.write_text(f"""
read_db {_need(pnr / 'block.odb', 'routed block')}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {_need(RC_RULES[rc], 'kit OpenRCX rules')}
write_spef {spef}.tmp
""")
    run(["openroad", "-exit", "-no_init", str(script)], sta_dir, sta_dir / f"rcx_{rc}.log")
    Path(f"{spef}.tmp").replace(spef)
    return spef


def _sta_script(c, pnr: Path, sta_dir: Path, sdc: Path, spef: Path, tag: str, full: bool, power: bool) -> str:
    cells = lv_cells()
    lef = sta_dir / "vddl_alias.lef"
    write_atomic(lef, alias_lef(cells))
    libs = "\n".join(f"read_liberty {p}" for p in sta_libs(c, sta_dir))
    pwr = "report_power\n" if power else ""
    out = f"""
read_db {_need(pnr / 'block.odb', 'routed block')}
read_lef {lef}
set block [ord::get_db_block]
foreach inst [$block getInsts] {{
  set m [[$inst getMaster] getName]
  if {{[string match {NL.LV_PREFIX}* [$inst getName]] && [lsearch {{{' '.join(cells)}}} $m] >= 0}} {{
    $inst swapMaster [[ord::get_db] findMaster ${{m}}{ALIAS_SUFFIX}]
  }}
}}
{libs}
read_sdc {sdc}
read_spef {spef}
puts "ALDER-STA setup_ws [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "ALDER-STA hold_ws [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "ALDER-STA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "ALDER-STA hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
"""
    if full:
        out += f"""puts "ALDER-STA max_slew_violations [sta::max_slew_violation_count]"
puts "ALDER-STA max_capacitance_violations [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap input_pins}} -digits 3
report_check_types -max_slew -max_capacitance -violators
write_sdc -digits 4 {sta_dir / (tag + '.sdc_read')}
{pwr}write_sdf -divider / -digits 4 -include_typ {sta_dir / (tag + '.sdf')}
"""
    return out


def _run_sta(script_text: str, sta_dir: Path, tag: str) -> tuple[dict, str]:
    script = sta_dir / f"{tag}.tcl"
    script.write_text(script_text)
    out = run(["openroad", "-exit", "-no_init", str(script)], sta_dir, sta_dir / f"{tag}.log")
    vals = dict(re.findall(r"(?m)^ALDER-STA (\w+) (\S+)", out))
    r: dict = {k: (int(v) if k.endswith("_violations") else float(v)) for k, v in vals.items()}
    r["unlinked"] = len(re.findall(r"STA-\d+\] .*not found|no liberty cell", out))
    r["sta_warnings"] = re.findall(r"(?m)^\[(?:WARNING|ERROR) STA-\d+\].*$", out)[:20]
    return r, out


def sta(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    """Every CI corner with its RC corner's parasitics: slacks, limit violations, the SDC as the
    timer read it (<corner>.sdc_read), SDF; power at tt; at tt also the lclk -> clk crossing
    checked on the same edge (block.sdc's two exceptions removed), for the report."""
    sta_dir = sign / "sta"
    shutil.rmtree(sta_dir, ignore_errors=True)          # no SDF or SPEF of an earlier run survives
    res: dict = {"rc_rules": {rc: str(p) for rc, p in RC_RULES.items()}, "corners": {}}
    spefs: dict[str, Path] = {}
    for c in CORNERS.CI:
        try:
            sta_libs(c, sta_dir)
        except FileNotFoundError as e:          # a corner whose Liberty is not built: a fault
            res["corners"][c.name] = {"missing": str(e)}
            continue
        rc = rc_corner(c)
        if rc not in spefs:
            spefs[rc] = extract_spef(pnr, sta_dir, rc)
        r, out = _run_sta(_sta_script(c, pnr, sta_dir, SDC, spefs[rc], c.name, True, c.name == TT_CORNER),
                          sta_dir, c.name)
        r.update({"vddl_lib": vddl_corner(c), "rc": rc, "rc_rules": str(RC_RULES[rc]), "spef": str(spefs[rc]),
                  "sdc": str(SDC), "sdc_read": str(sta_dir / f"{c.name}.sdc_read")})
        m = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", out)
        if m:
            r["power_W"] = {"internal": float(m.group(1)), "switching": float(m.group(2)),
                            "leakage": float(m.group(3)), "total": float(m.group(4))}
        net = NL.netlist()
        r["spec_differences"] = SP.sdc_differences(Path(r["sdc_read"]), net.inputs, net.outputs)
        res["corners"][c.name] = r
        if c.name == TT_CORNER:
            text = SDC.read_text()
            same, n = CROSSING_EXCEPTION.subn("", text)
            if n != 2:
                raise RuntimeError(f"{SDC}: expected the two lclk -> clk exceptions, found {n}")
            sdc_same = sta_dir / "same_edge.sdc"
            write_atomic(sdc_same, same)
            rs, _ = _run_sta(_sta_script(c, pnr, sta_dir, sdc_same, spefs[rc], "same_edge", False, False),
                             sta_dir, "same_edge")
            res["same_edge_hold"] = {"corner": c.name, "rc": rc, "hold_ws": rs.get("hold_ws"),
                                     "hold_tns": rs.get("hold_tns")}
    res["rc_differences"] = SP.rc_differences({k: v["rc"] for k, v in res["corners"].items() if "rc" in v})
    return _save(sign, "sta", res)


# ------------------------------------------------------------------- sim --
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


SDF_HEADER_ERROR = re.compile(r"(?m)^SDF ERROR: (\S+?):(\d+): Chosen value not defined\.$")


def sdf_errors(out: str, sdf: Path) -> tuple[int, list[str]]:
    """Icarus's SDF errors: (those on the header's VOLTAGE/TEMPERATURE triplets, every other one).
    OpenSTA writes those two triplets as (min::max) with no typical value, which Icarus reports
    as 'Chosen value not defined'; any other SDF error is a fault."""
    lines = sdf.read_text().splitlines()
    header, other = 0, []
    for ln in re.findall(r"(?m)^(?:SDF ERROR|Error).*$", out):
        m = SDF_HEADER_ERROR.match(ln)
        k = int(m.group(2)) if m else 0
        if m and 0 < k <= len(lines) and re.match(r"\s*\((VOLTAGE|TEMPERATURE)\s", lines[k - 1]):
            header += 1
        else:
            other.append(ln)
    return header, other


def sim(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    SIM = sign / "sim"
    shutil.rmtree(SIM, ignore_errors=True)
    SIM.mkdir(parents=True, exist_ok=True)
    sdf = _need(sign / "sta" / f"{SIM_CORNER}.sdf", "STA step (SDF)")
    netlist = _need(pnr / "block.v", "routed netlist")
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
        header, other = sdf_errors(out, sdf) if s else (0, [])
        res[mode] = {"checks": int(m.group(1)) if m else 0, "errors": int(m.group(2)) if m else -1,
                     "mismatches": [ln for ln in out.splitlines() if ln.startswith("MISMATCH")][:10],
                     "sdf_header_errors": header, "sdf_other_errors": other[:10],
                     "sdf_warnings": len(re.findall(r"(?m)^SDF WARNING", out))}
    res["sdf_file"] = str(sdf)
    return _save(sign, "sim", res)


# ------------------------------------------------------------------- PNG --
LYP = SKY130A / "libs.tech/klayout/tech/sky130A.lyp"


def png(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    """Layout picture of the merged GDS (KLayout, kit layer colours) -> <out>/../block.png
    (build/block/block.png by default)."""
    gds = _need(sign / "gds" / f"{TOP}.gds", "signoff gds")
    out = sign.parent / "block.png"
    script = sign / "render.py"
    script.write_text(f"""
import pya
v = pya.LayoutView()
v.load_layout({str(gds)!r}, 0)
v.load_layer_props({str(LYP)!r})
v.max_hier()
v.zoom_fit()
v.save_image({str(out) + '.tmp.png'!r}, 1600, 1200)
""")
    run(["klayout", "-zz", "-r", str(script)], sign, sign / "render.log")
    Path(str(out) + ".tmp.png").replace(out)
    return _save(sign, "png", {"png": str(out), "bytes": out.stat().st_size})


# ----------------------------------------------------------------- wells --
NWELL = (64, 20)
NWELL_SPACING = 1.27        # sky130 nwell.2a: n-well to n-well spacing (different potential)


def wells(pnr: Path = PNR, sign: Path = SIGN) -> dict:
    """The n-wells of the merged GDS as merged regions (full-width strips, one per row pair):
    the VDDL pair's strip and its distance to the neighbouring VDDH strips."""
    import gdstk
    gds = _need(sign / "gds" / f"{TOP}.gds", "signoff gds")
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
    return _save(sign, "wells", {"nwell_regions": boxes, "vddl_regions": lv, "min_gap_um": min(gaps) if gaps else None,
                           "nwell_spacing_rule_um": NWELL_SPACING,
                           "ok": len(lv) == 1 and bool(gaps) and min(gaps) > NWELL_SPACING})


# ---------------------------------------------------------------- faults --
def faults(step: str, r: dict) -> list[str]:
    """What keeps a step's result from signing the block off; [] when it passes. One line each."""
    f: list[str] = []
    if step == "route":
        if r.get("stop") != "end":
            f.append(f"the flow did not run to the end (stopped at {r.get('stop')})")
        f += F.faults({"returncode": r.get("returncode"), "errors": r.get("errors") or [], "stop": "end",
                       "violations": r.get("violations"), "unrouted_nets": r.get("unrouted_nets")})
        if r.get("cells_missing"):
            f.append(f"cells missing from the block: {', '.join(r['cells_missing'])}")
        bad = sorted(n for n, st in (r.get("power_grid") or {}).items() if st.get("routed") is not True)
        if bad or not r.get("power_grid"):
            f.append(f"power grid not connected after routing: {', '.join(bad) or 'no check ran'}")
        if r.get("vddl_pin_vias") != r.get("vddl_pins") or not r.get("vddl_pins"):
            f.append(f"VDDL pin vias {r.get('vddl_pin_vias')} of {r.get('vddl_pins')} pins")
        if r.get("vddl_pin_conflicts") != 0:
            f.append(f"{r.get('vddl_pin_conflicts')} VPWR/VGND via stacks on a VDDL pin")
    elif step == "wells":
        if not r.get("ok"):
            f.append(f"VDDL n-well {r.get('vddl_regions')} not one strip {r.get('nwell_spacing_rule_um')} um or more "
                     f"from the VDDH n-wells (min gap {r.get('min_gap_um')} um)")
    elif step == "drc":
        for tool in ("magic", "klayout"):
            if r.get(tool) != 0:
                rules = ", ".join(f"{k} {v}" for k, v in sorted((r.get(f"{tool}_rules") or {}).items()))
                f.append(f"{'Magic drc(full)' if tool == 'magic' else 'KLayout sky130A_mr'} on the merged GDS: "
                         f"{r.get(tool)} errors ({rules})")
    elif step == "lvs":
        if not r.get("match"):
            f.append(f"netgen LVS of the merged GDS: {r.get('final')}"
                     + (f" ({'; '.join(r['fault_text'])})" if r.get("fault_text") else ""))
    elif step == "sta":
        lim = SP.signoff_limits()
        want = [c.name for c in CORNERS.CI]
        f += [f"RC corner: {d} (flow/block/spec.toml)" for d in r.get("rc_differences", [])]
        for name in want:
            c = (r.get("corners") or {}).get(name)
            if c is None:
                f.append(f"{name}: not timed")
                continue
            if "missing" in c:
                f.append(f"{name}: not timed: {c['missing']}")
                continue
            for key, what in (("setup_ws", "setup"), ("hold_ws", "hold")):
                floor = lim[f"{what}_slack_min_ns"]
                if not isinstance(c.get(key), float) or c[key] < floor:
                    f.append(f"{name}: {what} worst slack {c.get(key)} ns (spec: at least {floor} ns)")
            # no fanout count: the spec sets no fanout limit (and OpenSTA 26Q2's
            # max_fanout_violation_count crashes when none is set)
            for key, spec_key in (("max_slew_violations", "max_transition_violations"),
                                  ("max_capacitance_violations", "max_capacitance_violations")):
                allowed = lim[spec_key]
                if not isinstance(c.get(key), int) or c[key] > allowed:
                    f.append(f"{name}: {c.get(key)} {key.replace('_', ' ')} (spec: at most {allowed})")
            if c.get("unlinked") != lim["unlinked_instances"]:
                f.append(f"{name}: {c.get('unlinked')} instances without Liberty")
            f += [f"{name}: SDC as read: {d} (flow/block/spec.toml)" for d in c.get("spec_differences", ["not compared"])]
            if c.get("sta_warnings"):
                f.append(f"{name}: {c['sta_warnings'][0]}")
    elif step == "sim":
        for mode in ("sdf", "zero_delay"):
            m = r.get(mode) or {}
            if not m.get("checks") or m.get("errors") != 0:
                f.append(f"gate-level simulation ({mode}): {m.get('checks')} checks, {m.get('errors')} errors")
            if m.get("sdf_other_errors"):
                f.append(f"gate-level simulation ({mode}): {m['sdf_other_errors'][0]}")
    return f


STEPS = {"route": route, "gds": merge_gds, "wells": wells, "drc": drc, "lvs": lvs, "sta": sta, "sim": sim,
         "png": png}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("steps", nargs="*", default=list(STEPS))
    ap.add_argument("--pnr", type=Path, default=PNR, help="the flow's run folder (default %(default)s)")
    ap.add_argument("--out", type=Path, default=SIGN, help="sign-off results (default %(default)s)")
    a = ap.parse_args(argv)
    for s in a.steps:
        if s not in STEPS:
            ap.error(f"unknown step {s!r}; known: {', '.join(STEPS)}")
    pnr, sign = a.pnr.resolve(), a.out.resolve()
    failed: list[str] = []
    for s in a.steps:
        t0 = time.monotonic()
        try:
            r = STEPS[s](pnr, sign)
        except (FileNotFoundError, RuntimeError, KeyError) as e:   # ToolError is a RuntimeError
            (sign / f"{s}.json").unlink(missing_ok=True)
            line = f"alder.block.signoff: FAIL {s}: {e}"
            print(line)
            failed.append(line)
            continue
        print(f"== {s} ({time.monotonic() - t0:.0f} s)")
        print(json.dumps({k: v for k, v in r.items() if k not in ("top_summary",)}, indent=2)[:3000])
        for x in r["faults"]:
            failed.append(f"alder.block.signoff: FAIL {s}: {x}")
    for line in failed:
        print(line, file=sys.stderr)
    print(f"alder.block.signoff: {'FAIL' if failed else 'PASS'} ({len(failed)} faults in {', '.join(a.steps)})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
