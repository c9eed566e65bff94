"""Structural netlist of the block, derived from the cell library (cells/*/cell.toml).

    .venv/bin/python -m alder.block.netlist     # writes flow/block/block.v

The design (every name below is a port or instance of module `alder_block`):
- VDDL register (instances `lv_*`, powered from VDDL, placed in the VDDL row pair):
  `lv_reg<i>` = dfxtp_1, D = din[i], CLK = lclk, Q = r[i]; `lv_ctlinv` = VDDL_INV_CELL (ctl -> ctl_n);
  `lv_lqbuf` = VDDL_BUF_CELL (r[LQ_BIT] -> r_lq).
  Ports din, lclk, clk, en, ctl swing to VDDL.
- Crossings into VDDH: each of the 16 bits goes either through a level converter (every
  levelshifter cell of the library in turn; two-input converters combine the bit with a
  VDDL-side control: ctl for an AND-type function, ctl_n for an OR-type one) or directly into
  a level-converting scan flop (lssdfxtp_1) at the bits in LC_BITS.
- Clock and enable: gclk = clk AND en, built from the NAND-function converter (clk, en, both
  VDDL) and inv_4; en_h = en through the largest single-input converter, buffered to every DE.
  So enable low stops every chain flop (no gclk edge) and DE low holds the DE flops as well.
- Scan chain (VDDH): 16 scan flops (the scan flops without VDDL input in turn, and lssdfxtp_1),
  si -> inv_2 -> inv_1 -> SCD of bit 0, Q of bit i -> SCD of bit i+1, se buffered (buf_4) to every
  SCE; so = buf_2(q[15]); so_r = edfxtp_1 (D = q[15], DE = en_h) one gclk later.
- lsdfxtp_1 captures r[LQ_BIT] (through lv_lqbuf) on gclk -> port lq. conb_1 drives ports hi, lo.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from alder.cells import Cell, layout_cells
from alder.smoke import _busses  # Verilog port declarations, shared with the smoke blocks

ROOT = Path(__file__).resolve().parents[2]
VERILOG = ROOT / "flow/block/block.v"
TOP = "alder_block"
PREFIX = "alder_sc__"
NBITS = 16
LC_BITS = (3, 8, 13)         # bits entering lssdfxtp_1 directly (no converter)
LQ_BIT = 5                   # bit captured by lsdfxtp_1 -> port lq
LV_PREFIX = "lv_"            # instances of the VDDL register (VDDL voltage area)
VDDL_REG_CELL = "dfxtp_1"
# ctl_n drives the B pins of the OR-type converters spread over the block (29 fF with the wire).
# inv_1 at VDDL gave a 2.22 ns transition at tt / 0.9 V and 2.40 ns at ss 125C / 0.81 V there,
# past the Liberty's 1.5 ns slew axis (max_transition, flow/block/spec.toml): inv_4 drives it.
VDDL_INV_CELL = "inv_4"
# r[LQ_BIT] feeds its converter and lq_ff's D: a dfxtp_1 at VDDL driving both gave a 1.68 ns slew at
# ss 125C / 0.81 V (limit 1.5 ns) once the Liberty input capacitances became the settled charge
# (issue 35: converter A 6.0 fF, lsdfxtp_1 D 7.3 fF at that corner); a VDDL buffer drives lq_ff.
VDDL_BUF_CELL = "buf_2"


class BlockError(Exception):
    pass


def lv_masters(cells: list[Cell] | None = None) -> list[str]:
    """Cells of the VDDL register (instances LV_PREFIX*), short names: the cells whose Liberty
    at VPWR = VDDL the block's STA needs (Makefile block-lib)."""
    return sorted({m.removeprefix(PREFIX) for name, m, _ in netlist(cells).insts if name.startswith(LV_PREFIX)})


@dataclass
class Netlist:
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)
    wires: list[str] = field(default_factory=list)
    insts: list[tuple[str, str, dict[str, str]]] = field(default_factory=list)

    def add(self, name: str, cell: str, pins: dict[str, str]) -> None:
        self.insts.append((name, PREFIX + cell, pins))

    def wire(self, name: str) -> str:
        if name not in self.wires:
            self.wires.append(name)
        return name


def _has_vddl(c: Cell) -> bool:
    return "VDDL" in c.supplies


def converters(cells: list[Cell] | None = None) -> list[Cell]:
    """Every levelshifter cell of the library (cells/*/cell.toml kind = "levelshifter")."""
    return sorted((c for c in (cells or layout_cells()) if c.kind == "levelshifter"), key=lambda c: c.name)


def _by_name(cells: list[Cell], name: str) -> Cell:
    for c in cells:
        if c.name == name:
            return c
    raise BlockError(f"cells/{name}/cell.toml: cell {name} missing from the laid-out library")


def _fn(c: Cell) -> str:
    return c.outputs[0].function


def control_for(c: Cell) -> str:
    """The VDDL control net a two-input converter takes on its second input: ctl (value 1 in
    the test) for an AND-type function so the bit passes, ctl_n for an OR-type function."""
    f = _fn(c)
    if "&" in f:
        return "ctl"
    if "|" in f:
        return "ctl_n"
    raise BlockError(f"cells/{c.name}/cell.toml: two-input converter function {f!r} is neither AND- nor OR-type")


def eval_function(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty-style function (! & | ^ parentheses, pin names) on 0/1 values."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or")
                else str(values[m.group(1)]), py)
    return int(bool(eval(py, {"__builtins__": {}})))


@dataclass(frozen=True)
class Bit:
    index: int
    flop: str                 # chain flop cell
    converter: str | None     # None: bit enters an LC scan flop directly
    control: str | None       # VDDL control net of a two-input converter


def plan(cells: list[Cell] | None = None) -> list[Bit]:
    cells = cells or layout_cells()
    convs = converters(cells)
    if not convs:
        raise BlockError("cells/*/cell.toml: no levelshifter cell in the library")
    def is_scan(c: Cell) -> bool:
        return c.kind == "seq" and "SCD" in {p.name for p in c.pins}
    scan = sorted((c for c in cells if is_scan(c) and not _has_vddl(c)), key=lambda c: c.name)
    lc_scan = [c for c in cells if is_scan(c) and _has_vddl(c)]
    if not scan or not lc_scan:
        raise BlockError("cells/*/cell.toml: need scan flops with and without VDDL input")
    bits, k = [], 0
    for i in range(NBITS):
        if i in LC_BITS:
            bits.append(Bit(i, lc_scan[0].name, None, None))
            continue
        conv = convs[k % len(convs)]
        bits.append(Bit(i, scan[k % len(scan)].name, conv.name,
                        control_for(conv) if len(conv.inputs) > 1 else None))
        k += 1
    return bits


def expected_capture(bits: list[Bit], r: list[int], ctl: int) -> list[int]:
    """Value each chain bit captures from register value r (VDDL side) and control ctl."""
    cells = {c.name: c for c in layout_cells()}
    ctl_v = {"ctl": ctl, "ctl_n": 1 - ctl}
    out = []
    for b in bits:
        if b.converter is None:
            out.append(r[b.index])
            continue
        c = cells[b.converter]
        vals = {c.inputs[0].name: r[b.index]}
        if len(c.inputs) > 1:
            vals[c.inputs[1].name] = ctl_v[b.control]
        out.append(eval_function(_fn(c), vals))
    return out


def netlist(cells: list[Cell] | None = None) -> Netlist:
    cells = cells or layout_cells()
    bits = plan(cells)
    n = Netlist()
    n.inputs += [f"din[{i}]" for i in range(NBITS)] + ["lclk", "clk", "en", "ctl", "se", "si"]
    n.outputs += ["so", "so_r", "lq", "hi", "lo"]
    # VDDL register and the VDDL-side inverted control
    for i in range(NBITS):
        n.add(f"{LV_PREFIX}reg{i}", VDDL_REG_CELL, {"CLK": "lclk", "D": f"din[{i}]", "Q": n.wire(f"r[{i}]")})
    n.add(f"{LV_PREFIX}ctlinv", VDDL_INV_CELL, {"A": "ctl", "Y": n.wire("ctl_n")})
    n.add(f"{LV_PREFIX}lqbuf", VDDL_BUF_CELL, {"A": f"r[{LQ_BIT}]", "X": n.wire("r_lq")})
    convs = converters(cells)
    nand = next((c for c in convs if len(c.inputs) == 2 and _fn(c).replace(" ", "") == "!(A&B)"), None)
    if nand is None:
        raise BlockError("cells/*/cell.toml: no two-input converter with function !(A&B) for the clock gate")
    single = [c for c in convs if len(c.inputs) == 1]
    en_conv = single[-1]
    # clock gate and enable
    n.add("cg_nand", nand.name, {"A": "clk", "B": "en", "X": n.wire("gclk_n")})
    n.add("cg_inv", "inv_4", {"A": "gclk_n", "Y": n.wire("gclk")})
    n.add("en_ls", en_conv.name, {"A": "en", "X": n.wire("en_h0")})
    n.add("en_buf", "buf_4", {"A": "en_h0", "X": n.wire("en_h")})
    n.add("se_buf", "buf_4", {"A": "se", "X": n.wire("se_b")})
    n.add("si_inv0", "inv_2", {"A": "si", "Y": n.wire("si_n")})
    n.add("si_inv1", "inv_1", {"A": "si_n", "Y": n.wire("si_b")})
    cmap = {c.name: c for c in cells}
    prev = "si_b"
    for b in bits:
        q = n.wire(f"q[{b.index}]")
        if b.converter:
            c = cmap[b.converter]
            pins = {c.inputs[0].name: f"r[{b.index}]", c.outputs[0].name: n.wire(f"x[{b.index}]")}
            if len(c.inputs) > 1:
                pins[c.inputs[1].name] = b.control
            n.add(f"ls{b.index}", c.name, pins)
            d = f"x[{b.index}]"
        else:
            d = f"r[{b.index}]"
        f = cmap[b.flop]
        names = {p.name for p in f.pins}
        pins = {"CLK": "gclk", "D": d, "SCD": prev, "SCE": "se_b", "Q": q}
        if "DE" in names:
            pins["DE"] = "en_h"
        n.add(f"sc{b.index}", f.name, pins)
        prev = q
    last = f"q[{NBITS - 1}]"
    n.add("so_buf", "buf_2", {"A": last, "X": "so"})
    n.add("so_ff", "edfxtp_1", {"CLK": "gclk", "D": last, "DE": "en_h", "Q": "so_r"})
    n.add("lq_ff", "lsdfxtp_1", {"CLK": "gclk", "D": "r_lq", "Q": "lq"})
    n.add("tie", "conb_1", {"HI": "hi", "LO": "lo"})
    used = {m.removeprefix(PREFIX) for _, m, _ in n.insts}
    for c in cells:
        if c.kind not in ("welltap", "spacer") and c.name not in used:
            raise BlockError(f"cells/{c.name}/cell.toml: signal cell {c.name} is not used by the block netlist")
    return n


def verilog(n: Netlist, top: str = TOP) -> str:
    ports = list(dict.fromkeys(re.sub(r"\[.*", "", x) for x in n.inputs + n.outputs))
    lines = ["// alder_sc block (issue 6): generated by `python -m alder.block.netlist`; do not edit.",
             f"module {top} ({', '.join(ports)});"]
    lines += [f"  input {d};" for d in _busses(n.inputs)]
    lines += [f"  output {d};" for d in _busses(n.outputs)]
    lines += [f"  wire {d};" for d in _busses(n.wires)]
    for name, master, pins in n.insts:
        lines.append(f"  {master} {name} ({', '.join(f'.{p}({net})' for p, net in pins.items())});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(path: Path = VERILOG) -> Path:
    tmp = path.with_suffix(".v.tmp")
    tmp.write_text(verilog(netlist()))
    tmp.replace(path)
    return path


if __name__ == "__main__":
    p = write()
    print(f"wrote {p}")
    sys.exit(0)
