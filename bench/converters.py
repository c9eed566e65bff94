"""Converter bench (issue 12): our level converters beside the kit's lsbuf, in one chain.

    .venv/bin/python bench/converters.py [--cells lsdcvs_1 lsdcvs_2] [-j 3]      (make bench-converters)

Chain, per DUT copy (every supply its own voltage source, so each current is measured alone):

    ideal source (0..VDDL, 50 ps 0-100 % edges)
      -> kit sky130_fd_sc_hd__inv_2 on VDDL (VPWR = VPB = VDDL, supply "feeder VDDL")
      -> 0 V probe (the charge into the pin) -> DUT pin A
      -> DUT (VPWR = VPB = DUT VDDH, low supply pin = DUT VDDL, VGND = VNB = 0)
      -> X -> 4 x kit sky130_fd_sc_hd__inv_2 on VDDH (own supply) + 5 fF.
    "ideal input" conditions: the source straight on A (through the probe), no feeder.
    Side inputs of multi-input converters (lsnand2_1, lsnor2_1): held at the non-controlling
    value (from the cell.toml function) by their own kit inv_2 feeder on its own VDDL source.

Rows (--cells, default lsdcvs_1 lsdcvs_2; --kinds):
    pex      build/pex/alder_sc__<cell>.spice (make pex: Magic R+C with extresist), ports bound by name
    sch      cells/<cell>/alder_sc__<cell>.cdl (schematic)
    kit_sch  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 from the kit SPICE, read in place; its node
             a_424_82# floats there (the cell never switches) and is tied to VGND as in the kit CDL
             (/work/shared/reference/kit_level_shifter_notes.md, as bench/ls_kit_compare.py does)
    kit_pex  the same cell extracted by our Magic R+C recipe (alder.pex.rc_recipe) from the kit
             GDS read in place, into build/convbench/kitpex/
Kit netlists and GDS are read in place from $PDK_ROOT; nothing of the kit is copied into the repo.

Per condition (one ngspice process: one model load, every row a copy; conditions run in
parallel, -j): DC operating points with A low and A high (gmin 1e-15), then one transient:
A rises after a hold (20 ns), falls after another hold, a last hold follows. Same process:
FO4 = kit inv_2 (ideal 50 ps input at VDDH) driving 4 kit inv_2 at VDDH, mean of rise and fall.
An edge whose output does not cross 50 % inside its hold is not a number: the row is re-run
with a long hold (--long-hold-ns, default 1000) and the table shows ">20 [value in the long
hold]" or "no switch".  Lowest working VDDL: separate runs (2 ns period square wave through
the feeder, VDDL from 2/3 VDDH down in 25 mV steps).  FO4-load delays: a second pass with a
capacitor of 4 x the row's measured input capacitance in place of the 4 x inv_2 + 5 fF.  Drive:
a pass with 4 x the bench load (16 x inv_2 + 20 fF) at tt 27C and ss 125C.  targets(res): the
issue-12 targets of the DCVS cells, met or not (tests/test_converter_targets.py holds
reports/unmet.md to them).

Python API: measure(cells, conditions, kinds, ...) -> dict (the results.json content).
Writes build/convbench/results.json and reports/converters.md (main() only; atomic writes).
"""
from __future__ import annotations

import argparse
import functools
import hashlib
import itertools
import json
import math
import os
import queue
import re
import sys
import threading
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import spice  # noqa: E402
from alder.char.common import model_line as model_include  # noqa: E402
from alder.cells import CellError, load_cell  # noqa: E402
from alder.pex import rc_recipe  # noqa: E402
from alder.tools import cores, write_atomic  # noqa: E402
from tech.corners import Corner  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = HD / "spice" / "sky130_fd_sc_hd.spice"
KIT_GDS = HD / "gds" / "sky130_fd_sc_hd.gds"
KIT_INV = "sky130_fd_sc_hd__inv_2"
KIT_LS = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
KIT_FLOAT = "a_424_82#"          # floats in the kit SPICE; VGND in the kit CDL

BUILD = ROOT / "build" / "convbench"
PEX_DIR = ROOT / "build" / "pex"
RESULTS = BUILD / "results.json"
REPORT = ROOT / "reports" / "converters.md"

DEFAULT_CELLS = ("lsdcvs_1", "lsdcvs_2")
KINDS = ("kit_sch", "kit_pex", "pex", "sch")

EDGE = 50e-12                    # 0-100 % edges of the ideal sources
HOLD = 20e-9                     # hold before each edge
LONG_HOLD = 1000e-9              # re-run hold for edges that do not complete in HOLD
N_LOAD = 4                       # kit inv_2 loads at VDDH
C_EXTRA = 5e-15                  # plus this capacitor on X
GMIN = 1e-15
STEPS_PER_HOLD = 2000            # transient: maximum time step = hold / this
SWEEP_STEP = 0.025               # lowest working VDDL: step (V)
SWEEP_FLOOR = 0.50               # ... lowest VDDL simulated (V)
SWEEP_PERIOD = 2e-9              # ... input period
SWEEP_PERIODS = 4                # ... periods simulated (every edge of every one judged)
SWEEP_DELAY = 1e-9               # ... each edge: A 50 % -> X 50 % within this
SWEEP_SETTLE = 0.10              # ... and X within this fraction of VDDH of its rail at the half period's end
SWEEP_CHUNK = 8                  # ... VDDL steps per ngspice run; the next run only if all of them work


class BenchError(ValueError):
    """Bad input: one line naming the file and the problem."""


# ---- conditions ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Condition:
    proc: str
    temp: float
    vddh: float
    vddl: float
    ideal: bool = False          # ideal 50 ps source straight on A (no feeder)

    @property
    def key(self) -> str:
        t = f"{self.temp:g}C"
        return f"{self.proc}_{t}_{self.vddh:.2f}_{self.vddl:.2f}" + ("_ideal" if self.ideal else "")

    @property
    def label(self) -> str:
        return f"{self.proc} {self.temp:g}C {self.vddh:.2f}/{self.vddl:.2f}" + (" ideal A" if self.ideal else "")

    @property
    def corner(self) -> Corner:
        return Corner(self.proc, self.temp, self.vddh, self.vddl)


def _c(proc, temp, vh, vls, ideal=False):
    return [Condition(proc, temp, vh, vl, ideal) for vl in vls]


CONDITIONS = (_c("tt", 27, 1.80, (1.20, 0.90)) + _c("ss", 125, 1.62, (1.08, 0.81))
              + _c("ff", -40, 1.98, (1.32, 0.99)) + _c("ss", -40, 1.62, (1.08, 0.81))
              + _c("ss", -40, 1.62, (1.08, 0.81), ideal=True))
SWEEP_CORNERS = (("tt", 27, 1.80), ("ss", 125, 1.62))       # lowest working VDDL
FO4_LOAD_CONDITIONS = tuple(c for c in CONDITIONS if c.proc == "tt" and c.temp == 27)
# drive comparison (issue 12: lsdcvs_2 faster than lsdcvs_1 into 4x the load): the bench load
# (N_LOAD x inv_2 + C_EXTRA) times DRIVE_MULT, at tt 27C and ss 125C
DRIVE_MULT = 4
DRIVE_CONDITIONS = tuple(c for c in CONDITIONS if (c.proc, c.temp) in (("tt", 27), ("ss", 125)) and not c.ideal)


def parse_condition(s: str) -> Condition:
    """'tt_27C_1.80_1.20' or 'ss_-40C_1.62_0.81_ideal' (Condition.key)."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(-?\d+(?:\.\d+)?)C_(\d\.\d+)_(\d\.\d+)(_ideal)?", s.strip())
    if not m:
        raise BenchError(f"{s!r}: bad condition (want e.g. tt_27C_1.80_1.20 or ss_-40C_1.62_0.81_ideal)")
    return Condition(m[1], float(m[2]), float(m[3]), float(m[4]), bool(m[5]))


# ---- netlists -----------------------------------------------------------------------------
def _rel(p: Path) -> str:
    p = Path(p)
    for base, name in ((ROOT, ""), (PDK_ROOT, "$PDK_ROOT/")):
        try:
            return name + str(p.resolve().relative_to(base.resolve()))
        except ValueError:
            pass
    return str(p)


def read_subckt(path: Path, name: str) -> tuple[str, list[str], str]:
    """The `.subckt name ... .ends` block of a SPICE/CDL file, its port names (continuation
    lines joined) and the sha256 (12 hex) of the file as read (one read: the figures belong to
    that text even if the file changes during the run).  BenchError naming the file when it is
    missing or has no such subckt."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError:
        raise BenchError(f"{_rel(path)}: no such netlist") from None
    sha = hashlib.sha256(raw).hexdigest()[:12]
    text = raw.decode(errors="replace")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"{_rel(path)}: no .subckt {name} ... .ends in the netlist")
    lines = m.group(0).splitlines()
    head = [lines[0]]
    for ln in lines[1:]:
        if not ln.startswith("+"):
            break
        head.append(ln[1:])
    ports = " ".join(head).split()[2:]
    ports = [p for p in ports if "=" not in p]
    if not ports:
        raise BenchError(f"{_rel(path)}: .subckt {name} has no ports")
    return m.group(0), ports, sha


def rename_subckt(block: str, old: str, new: str) -> str:
    """The block with its .subckt (and a named .ends) renamed, so that several netlists of
    one cell (extracted, schematic) sit in one deck."""
    block = re.sub(rf"^(\.subckt\s+){re.escape(old)}(?=\s)", rf"\g<1>{new}", block, count=1, flags=re.I | re.M)
    return re.sub(rf"^(\.ends\s+){re.escape(old)}\b", rf"\g<1>{new}", block, flags=re.I | re.M)


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def eval_function(func: str, values: dict[str, int]) -> int:
    """A Liberty function (! and postfix ' negation, & * and, ^ xor, | + or, parentheses,
    0 1) on 0/1 pin values.  ValueError on anything else."""
    toks = re.findall(r"\w+|[!'&*|+^()]|\S", func)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def unary():
        t = take() if peek() is not None else None
        if t == "!":
            v = 1 - unary()
        elif t == "(":
            v = orx()
            if peek() != ")":
                raise ValueError(f"unbalanced parentheses in function {func!r}")
            take()
        elif t in ("0", "1"):
            v = int(t)
        elif t in values:
            v = values[t]
        else:
            raise ValueError(f"bad token {t!r} in function {func!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = unary()
        while peek() in ("&", "*"):
            take()
            v &= unary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v

    v = orx()
    if peek() is not None:
        raise ValueError(f"bad token {peek()!r} in function {func!r}")
    return v


@dataclass
class Row:
    """One DUT netlist in the bench."""
    key: str                  # e.g. lsdcvs_1/pex
    cell: str                 # cell name as printed
    kind: str                 # pex | sch | kit_sch | kit_pex
    netlist: str              # file the netlist was read from (repo-relative or $PDK_ROOT/...)
    note: str                 # how it was read
    sha: str                  # sha256 (12 hex) of that file
    sub: str = field(repr=False, default="")    # subckt block, renamed to `name`
    name: str = ""
    ports: list[str] = field(default_factory=list)
    low_pin: str = "VDDL"
    switch: str = "A"
    side: dict = field(default_factory=dict)    # other input -> held value (0/1)
    inverting: bool = False

    def public(self) -> dict:
        d = asdict(self)
        d.pop("sub")
        return d


SUPPLY_PORTS = {"VPWR": "vh", "VPB": "vh", "VGND": "0", "VNB": "0", "VDDL": "vl", "LOWLVPWR": "vl"}


def _check_ports(path: str, ports: list[str], inputs: list[str], low_pin: str) -> None:
    known = set(SUPPLY_PORTS) | set(inputs) | {"X"}
    for p in ports:
        if p not in known:
            raise BenchError(f"{path}: port {p} of the .subckt line is not a known pin "
                             f"(inputs {inputs}, X, {sorted(SUPPLY_PORTS)})")
    for p in inputs + ["X", "VPWR", "VGND", low_pin]:
        if p not in ports:
            raise BenchError(f"{path}: no port {p} on the .subckt line ({' '.join(ports)})")


def cell_row(cell: str, kind: str, pex_dir: Path = PEX_DIR) -> Row:
    """Our cell `cell` as an extracted (kind 'pex') or schematic ('sch') row."""
    try:
        c = load_cell(cell)
    except CellError as e:
        raise BenchError(str(e).replace(str(ROOT) + "/", "")) from None
    ins = [p.name for p in c.inputs]
    outs = [p for p in c.outputs if p.name == "X"]
    toml = _rel(c.folder / "cell.toml")
    if c.kind != "levelshifter" or not outs or "A" not in ins:
        raise BenchError(f"{toml}: {cell} is not a level converter with input A and output X")
    func = outs[0].function
    sw, side, inverting = "A", {}, False
    others = [p for p in ins if p != sw]
    try:
        for vals in itertools.product((1, 0), repeat=len(others)):
            v = dict(zip(others, vals))
            x0, x1 = eval_function(func, {**v, sw: 0}), eval_function(func, {**v, sw: 1})
            if x0 != x1:
                side, inverting = v, x1 == 0
                break
        else:
            raise BenchError(f"{toml}: function {func!r} of X does not depend on A")
    except ValueError as e:
        raise BenchError(f"{toml}: {e}") from None
    if kind == "pex":
        path, note = Path(pex_dir) / f"{c.full}.spice", "extracted R+C (Magic, extresist; ports bound by name)"
    elif kind == "sch":
        path, note = c.cdl, "schematic (CDL)"
    else:
        raise BenchError(f"{kind!r}: bad kind for {cell} (pex, sch)")
    if kind == "pex" and not path.is_file():
        raise BenchError(f"{_rel(path)}: no such netlist (make pex extracts it)")
    block, ports, sha = read_subckt(path, c.full)
    rel = _rel(path)
    _check_ports(rel, ports, ins, "VDDL")
    name = f"dut_{kind}_{cell}"
    return Row(f"{cell}/{kind}", c.full, kind, rel, note, sha, rename_subckt(block, c.full, name),
               name, ports, "VDDL", sw, side, inverting)


def kit_pex_netlist(workdir: Path = BUILD) -> Path:
    """The kit lsbuf extracted with our Magic R+C recipe from the kit GDS (read in place);
    re-extracted when the recipe's inputs change (GDS file, alder/pex.py)."""
    out_dir = Path(workdir) / "kitpex"
    out = out_dir / f"{KIT_LS}.spice"
    stamp = out_dir / "stamp.json"
    if not KIT_GDS.is_file():
        raise BenchError(f"{_rel(KIT_GDS)}: no such kit GDS (is PDK_ROOT set?)")
    key = {"gds": str(KIT_GDS), "gds_size": KIT_GDS.stat().st_size, "gds_mtime": KIT_GDS.stat().st_mtime_ns,
           "recipe": _sha(ROOT / "alder" / "pex.py")}
    try:
        if out.is_file() and json.loads(stamp.read_text()) == key:
            return out
    except (OSError, ValueError):
        pass
    rc_recipe(KIT_GDS, KIT_LS, out_dir / "work", out)
    write_atomic(stamp, json.dumps(key))
    return out


def _nfet_sd_nodes(block: str, gate_base: str) -> set[str]:
    """Base names (Magic's .tN/.nN suffixes dropped) of the nodes on the drain/source of the
    nfets whose gate is `gate_base`: where the kit SPICE has its floating node."""
    out = set()
    for ln in block.splitlines():
        f = ln.split()
        if len(f) >= 6 and f[0][0] in "Xx" and "nfet" in f[5]:
            base = [re.sub(r"\.[tn]\d+$", "", n) for n in f[1:5]]
            if base[1] == gate_base:
                out |= {base[0], base[2]}
    return out


def kit_row(kind: str, workdir: Path = BUILD) -> Row:
    if kind == "kit_sch":
        path = KIT_SPICE
        block, ports, sha = read_subckt(path, KIT_LS)
        found = KIT_FLOAT in _nfet_sd_nodes(block, "A")
        if not found:
            raise BenchError(f"{_rel(path)}: node {KIT_FLOAT} not on the A-gated nfets of {KIT_LS}; "
                             "the tie to VGND no longer applies (check the kit netlist)")
        block = block.replace(KIT_FLOAT, "VGND")
        note = f"kit SPICE read in place, subckt {KIT_LS}; its floating node {KIT_FLOAT} tied to VGND (kit CDL has VGND there)"
    elif kind == "kit_pex":
        path = kit_pex_netlist(workdir)
        block, ports, sha = read_subckt(path, KIT_LS)
        sd = _nfet_sd_nodes(block, "A")
        floating = sorted(n for n in sd if n.startswith("a_424_82"))
        if floating:
            block = re.sub(r"\ba_424_82#?(\.[tn]\d+)?", "VGND", block)   # only if the extraction leaves it
            note = (f"our Magic R+C recipe on $PDK_ROOT/{_rel(KIT_GDS)[len('$PDK_ROOT/'):]} (read in place); "
                    f"node {floating[0]} present on the A-gated nfets, tied to VGND")
        else:
            note = (f"our Magic R+C recipe (alder.pex.rc_recipe) on {_rel(KIT_GDS)} (read in place); "
                    f"A-gated nfets' source/drain nodes {sorted(sd)}: no floating node, nothing tied")
    else:
        raise BenchError(f"{kind!r}: bad kit kind (kit_sch, kit_pex)")
    rel = _rel(path)
    _check_ports(rel, ports, ["A"], "LOWLVPWR")
    name = f"dut_{kind}"
    return Row(f"{KIT_LS}/{kind}", KIT_LS, kind, rel, note, sha, rename_subckt(block, KIT_LS, name),
               name, ports, "LOWLVPWR", "A", {}, False)


@functools.lru_cache(maxsize=1)
def kit_inv_text() -> str:
    block, ports, _ = read_subckt(KIT_SPICE, KIT_INV)
    if ports != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
        raise BenchError(f"{_rel(KIT_SPICE)}: {KIT_INV} ports {ports}, expected A VGND VNB VPB VPWR Y")
    return block


def rows_for(cells, kinds, pex_dir: Path = PEX_DIR, kit_dir: Path = BUILD) -> list[Row]:
    for k in kinds:
        if k not in KINDS:
            raise BenchError(f"{k!r}: bad kind (one of {', '.join(KINDS)})")
    rows = [kit_row(k, kit_dir) for k in ("kit_sch", "kit_pex") if k in kinds]
    for c in cells:
        rows += [cell_row(c, k, pex_dir) for k in ("pex", "sch") if k in kinds]
    return rows


# ---- decks --------------------------------------------------------------------------------
def _f(v: float) -> str:
    return f"{v:.6g}"


def _head(cond_or_corner, rows: list[Row], title: str) -> list[str]:
    c = cond_or_corner
    # the corner's model section as a flat include: the same models as `.lib <section>`, loaded
    # in a fraction of the time (tests/test_char_engine.py compares the two)
    L = [f"* {title}", model_include(c.corner if isinstance(c, Condition) else c),
         f".temp {c.temp:g}",
         f".options method=gear reltol=1e-4 gmin={GMIN:g}", kit_inv_text()]
    L += [r.sub for r in rows]
    return L


def _inv(name: str, a: str, vdd: str, y: str) -> str:
    return f"{name} {a} 0 0 {vdd} {vdd} {y} {KIT_INV}"


def _dut_lines(r: Row, k: int, vh: str, vl: str, vfs: str, a: str, x: str) -> list[str]:
    """DUT instance k, ports by name; side inputs from their own feeders on `vfs`."""
    L = []
    nodes = {"X": x, r.switch: a}
    for p, v in r.side.items():
        # the feeder inverts: its input is the complement of the held value
        L.append(_inv(f"XFS{k}_{p}", "0" if v else vfs, vfs, f"s{k}_{p}"))
        nodes[p] = f"s{k}_{p}"
    for p in r.ports:
        if p in nodes:
            continue
        n = SUPPLY_PORTS[p]
        nodes[p] = {"vh": vh, "vl": vl, "0": "0"}[n]
    L.append(f"XD{k} {' '.join(nodes[p] for p in r.ports)} {r.name}")
    return L


def _xdir(r: Row, a_rises: bool) -> str:
    return "rise" if a_rises != r.inverting else "fall"


def main_deck(cond: Condition, rows: list[Row], hold: float, load: dict | None = None) -> tuple[str, dict]:
    """One condition: DC (A low, A high), one transient (A rise at hold, fall at 2 hold), FO4
    reference.  load: None -> 4 x inv_2 + 5 fF; an int m -> m times that (4m x inv_2 + 5m fF);
    {row.key: C} -> that capacitor alone."""
    vh, vl = cond.vddh, cond.vddl
    t1, t2, t3 = hold, 2 * hold, 3 * hold
    L = _head(cond, rows, f"alder converter bench {cond.key} hold {_f(hold)}")
    L.append(f"VLOAD vload 0 {_f(vh)}")
    # switching source: on A (ideal) or on the feeder's input (inverted)
    lo, hi = (0, vl) if cond.ideal else (vl, 0)
    L.append(f"VIN in 0 pulse({_f(lo)} {_f(hi)} {_f(t1)} {_f(EDGE)} {_f(EDGE)} {_f(hold - EDGE)} {_f(10 * t3)})")
    # FO4 reference: kit inv_2 (ideal 50 ps input at VDDH) driving 4 kit inv_2 at VDDH
    L += [f"VFO4 fo4v 0 {_f(vh)}",
          f"VRIN rin 0 pulse(0 {_f(vh)} {_f(t1)} {_f(EDGE)} {_f(EDGE)} {_f(hold - EDGE)} {_f(10 * t3)})",
          _inv("XR", "rin", "fo4v", "rout")]
    L += [_inv(f"XRL{j}", "rout", "fo4v", f"rl{j}") for j in range(N_LOAD)]
    for k, r in enumerate(rows):
        L += [f"VH{k} vh{k} 0 {_f(vh)}", f"VL{k} vl{k} 0 {_f(vl)}", f"VFS{k} vfs{k} 0 {_f(vl)}"]
        if cond.ideal:
            L.append(f"VP{k} in a{k} 0")
        else:
            L += [f"VF{k} vf{k} 0 {_f(vl)}", _inv(f"XF{k}", "in", f"vf{k}", f"f{k}"), f"VP{k} f{k} a{k} 0"]
        L += _dut_lines(r, k, f"vh{k}", f"vl{k}", f"vfs{k}", f"a{k}", f"x{k}")
        if load is None or isinstance(load, int):
            m = 1 if load is None else load
            L += [_inv(f"XL{k}_{j}", f"x{k}", "vload", f"y{k}_{j}") for j in range(m * N_LOAD)]
            L.append(f"CX{k} x{k} 0 {_f(m * C_EXTRA)}")
        else:
            L.append(f"CX{k} x{k} 0 {_f(load[r.key])}")
    L += [".control", "set noaskquit"]
    for st, v in (("lo", lo), ("hi", hi)):
        L.append(f"alter @VIN[pulse] = [ {_f(v)} {_f(v)} 0 1p 1p 1 2 ]")
        L.append("op")
        for k in range(len(rows)):
            sup = f"$&i(VF{k})" if not cond.ideal else "0"
            L.append(f'echo "@D {k} {st} $&v(a{k}) $&v(x{k}) $&i(VH{k}) $&i(VL{k}) {sup} $&i(VFS{k})"')
    L.append(f"alter @VIN[pulse] = [ {_f(lo)} {_f(hi)} {_f(t1)} {_f(EDGE)} {_f(EDGE)} {_f(hold - EDGE)} {_f(10 * t3)} ]")
    L.append(f"tran {_f(hold / STEPS_PER_HOLD / 2)} {_f(t3)} 0 {_f(hold / STEPS_PER_HOLD)}")
    L += [f"meas tran fo4f_r when v(rout)={_f(vh / 2)} fall=1 td={_f(t1)}",
          f"meas tran fo4i_r when v(rin)={_f(vh / 2)} rise=1 td={_f(t1)}",
          f"meas tran fo4r_r when v(rout)={_f(vh / 2)} rise=1 td={_f(t2)}",
          f"meas tran fo4j_r when v(rin)={_f(vh / 2)} fall=1 td={_f(t2)}"]
    for k, r in enumerate(rows):
        for e, (ts, te, arise) in enumerate(((t1, t2, True), (t2, t3, False)), 1):
            L += [f"meas tran ta{e}_{k} when v(a{k})={_f(vl / 2)} {'rise' if arise else 'fall'}=1 td={_f(ts)}",
                  f"meas tran tx{e}_{k} when v(x{k})={_f(vh / 2)} {_xdir(r, arise)}=1 td={_f(ts)}",
                  f"meas tran ve{e}_{k} find v(x{k}) at={_f(te - 2e-12)}",
                  f"meas tran va{e}_{k} find v(a{k}) at={_f(te - 2e-12)}",
                  f"meas tran qh{e}_{k} integ i(VH{k}) from={_f(ts)} to={_f(te)}",
                  f"meas tran ql{e}_{k} integ i(VL{k}) from={_f(ts)} to={_f(te)}",
                  f"meas tran qp{e}_{k} integ i(VP{k}) from={_f(ts)} to={_f(te)}"]
            if not cond.ideal:
                L.append(f"meas tran qf{e}_{k} integ i(VF{k}) from={_f(ts)} to={_f(te)}")
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L), {"t1": t1, "t2": t2, "t3": t3}


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_log(text: str) -> tuple[dict, dict]:
    """meas results {name: value} (a failed meas is absent) and DC lines {k: {state: [...]}}."""
    meas, dc = {}, {}
    for ln in text.splitlines():
        m = re.match(rf"^(\w+)\s*=\s*({_NUM})(?:\s|$)", ln)
        if m:
            meas[m[1].lower()] = float(m[2])
            continue
        if ln.startswith("@D "):
            f = ln.split()
            vals = []
            for v in f[3:]:
                try:
                    vals.append(float(v))
                except ValueError:
                    vals.append(None)
            dc.setdefault(int(f[1]), {})[f[2]] = vals
    return meas, dc


def run_deck(text: str, rundir: Path) -> tuple[dict, dict]:
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    p = spice.run(text, rundir)
    log = (rundir / "ngspice.log").read_text(errors="replace")
    if p.returncode != 0:
        tail = [ln for ln in log.splitlines() if ln.strip()][-1:] or ["(empty log)"]
        raise RuntimeError(f"{rundir}/ngspice.log: ngspice exit {p.returncode}: {tail[0][:200]}")
    return parse_log(log)


def _edge(meas: dict, e: int, k: int, te: float) -> dict:
    ta, tx = meas.get(f"ta{e}_{k}"), meas.get(f"tx{e}_{k}")
    if ta is None or ta >= te:
        return {"status": "no A edge", "delay": None}       # the feeder did not bring A across 50 %
    if tx is None or tx >= te:
        return {"status": "no switch", "delay": None}
    return {"status": "ok", "delay": tx - ta}


def main_metrics(cond: Condition, rows: list[Row], meas: dict, dc: dict, t: dict) -> tuple[dict, dict]:
    vh, vl, hold = cond.vddh, cond.vddl, t["t2"] - t["t1"]
    fo4 = {}
    if all(meas.get(n) is not None for n in ("fo4f_r", "fo4i_r", "fo4r_r", "fo4j_r")):
        fo4 = {"fall": meas["fo4f_r"] - meas["fo4i_r"], "rise": meas["fo4r_r"] - meas["fo4j_r"]}
        fo4["mean"] = (fo4["fall"] + fo4["rise"]) / 2
    out = {}
    for k, r in enumerate(rows):
        d = {"hold": hold}
        e1, e2 = _edge(meas, 1, k, t["t2"]), _edge(meas, 2, k, t["t3"])
        # tpLH: X rising.  Non-inverting: edge 1 (A rises); inverting: edge 2.
        lh, hl = (e2, e1) if r.inverting else (e1, e2)
        d["tpLH"], d["tpHL"] = lh["delay"], hl["delay"]
        d["tpLH_status"], d["tpHL_status"] = lh["status"], hl["status"]
        d["complete"] = lh["status"] == hl["status"] == "ok"
        d["worst"] = max(lh["delay"], hl["delay"]) if d["complete"] else None
        d["worst_fo4"] = d["worst"] / fo4["mean"] if d["worst"] is not None and fo4 else None
        # DC: A low / A high
        for st, a_state in (("lo", "A_low"), ("hi", "A_high")):
            v = dc.get(k, {}).get(st)
            if not v or len(v) < 6 or any(x is None for x in v[:4]):
                d[f"v_a_{a_state}"] = d[f"v_x_{a_state}"] = None
                continue
            d[f"v_a_{a_state}"], d[f"v_x_{a_state}"] = v[0], v[1]
            d[f"i_vddh_{a_state}"] = -v[2]            # + = drawn from the supply
            d[f"i_vddl_{a_state}"] = -v[3]            # - = pushed into VDDL
            d[f"i_feed_{a_state}"] = -v[4] if not cond.ideal and v[4] is not None else None
        x_hi_state = "A_low" if r.inverting else "A_high"
        x_lo_state = "A_high" if r.inverting else "A_low"
        d["VOH"], d["VOL"] = d.get(f"v_x_{x_hi_state}"), d.get(f"v_x_{x_lo_state}")
        # settled at the end of each hold (within 10 % of the rail)
        ve1, ve2 = meas.get(f"ve1_{k}"), meas.get(f"ve2_{k}")
        d["x_end"] = [ve1, ve2]
        # a bistable cell that did not switch: its DC operating point may sit in the other
        # state than the transient left it in (the DC levels are then not the state in use)
        # (judged where A reached its rail; the report uses the long-hold run where there is one)
        va = [meas.get(f"va{e}_{k}") for e in (1, 2)]
        a_done = [e1["status"] != "no A edge" and va[0] is not None and va[0] > 0.9 * vl,
                  e2["status"] != "no A edge" and va[1] is not None and va[1] < 0.1 * vl]
        d["a_end"] = va
        d["dc_differs_from_tran"] = [st for st, ve, ok in (("A_high", ve1, a_done[0]), ("A_low", ve2, a_done[1]))
                                     if ok and ve is not None and d.get(f"v_x_{st}") is not None
                                     and abs(d[f"v_x_{st}"] - ve) > 0.1 * vh]
        # energy per cycle per supply: both windows, less the DC (leakage) energy of the windows
        qs = {}
        for s, V, cur in (("dut_vddh", vh, "qh"), ("dut_vddl", vl, "ql"), ("feeder_vddl", vl, "qf")):
            q = [meas.get(f"{cur}{e}_{k}") for e in (1, 2)]
            if cur == "qf" and cond.ideal:
                qs[s] = None
                continue
            if any(x is None for x in q):
                qs[s] = None
                continue
            # the window after edge 1 ends in the A-high state, after edge 2 in A-low
            key = {"qh": "i_vddh", "ql": "i_vddl", "qf": "i_feed"}[cur]
            leak = [d.get(f"{key}_A_high"), d.get(f"{key}_A_low")]
            leak = [x if x is not None else 0.0 for x in leak]
            e_tot = -(q[0] + q[1]) * V
            qs[s] = e_tot - (leak[0] + leak[1]) * hold * V
            qs[s + "_window"] = e_tot
        d["energy"] = qs
        # input capacitance: charge into A over each edge's window / VDDL, the larger of the two
        # (an edge counts only if A crossed 50 % and ends its window within 10 % of its rail)
        qp = [meas.get(f"qp{e}_{k}") for e in (1, 2)]
        d["cin_edges"] = [abs(q) / vl if q is not None and ok else None for q, ok in zip(qp, a_done)]
        d["cin"] = max(c for c in d["cin_edges"] if c is not None) if any(c is not None for c in d["cin_edges"]) else None
        out[r.key] = d
    return out, fo4


def sweep_deck(corner: tuple, row: Row, vddls: list[float]) -> str:
    proc, temp, vh = corner
    c = Corner(proc, temp, vh, vddls[0])
    half = SWEEP_PERIOD / 2
    n_edges = 2 * SWEEP_PERIODS
    tstop = SWEEP_DELAY + n_edges * half
    L = _head(c, [row], f"alder converter bench: lowest working VDDL {proc} {temp:g}C {vh} {row.key}")
    L += [f"VLOAD vload 0 {_f(vh)}", f"VH vh 0 {_f(vh)}"]
    for k, vl in enumerate(vddls):
        L += [f"VL{k} vl{k} 0 {_f(vl)}", f"VF{k} vf{k} 0 {_f(vl)}",
              # the feeder's input starts high (A low); first edge at SWEEP_DELAY
              f"VIN{k} in{k} 0 pulse({_f(vl)} 0 {_f(SWEEP_DELAY)} {_f(EDGE)} {_f(EDGE)} {_f(half - EDGE)} {_f(SWEEP_PERIOD)})",
              _inv(f"XF{k}", f"in{k}", f"vf{k}", f"a{k}")]
        L += _dut_lines(row, k, "vh", f"vl{k}", f"vf{k}", f"a{k}", f"x{k}")
        L += [_inv(f"XL{k}_{j}", f"x{k}", "vload", f"y{k}_{j}") for j in range(N_LOAD)]
        L.append(f"CX{k} x{k} 0 {_f(C_EXTRA)}")
    L += [".control", "set noaskquit", f"tran 2p {_f(tstop)} 0 {_f(half / 100)}"]
    for k, vl in enumerate(vddls):
        for i in range(n_edges):
            ts = SWEEP_DELAY + i * half
            arise = i % 2 == 0
            L += [f"meas tran sa{i}_{k} when v(a{k})={_f(vl / 2)} {'rise' if arise else 'fall'}=1 td={_f(ts)}",
                  f"meas tran sx{i}_{k} when v(x{k})={_f(vh / 2)} {_xdir(row, arise)}=1 td={_f(ts)}",
                  f"meas tran se{i}_{k} find v(x{k}) at={_f(ts + half - 2e-12)}"]
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def sweep_judge(row: Row, vh: float, vddls: list[float], meas: dict) -> list[dict]:
    half = SWEEP_PERIOD / 2
    out = []
    for k, vl in enumerate(vddls):
        worst, why = 0.0, ""
        for i in range(2 * SWEEP_PERIODS):
            ts = SWEEP_DELAY + i * half
            te = ts + half
            a, x, ve = meas.get(f"sa{i}_{k}"), meas.get(f"sx{i}_{k}"), meas.get(f"se{i}_{k}")
            x_high = (i % 2 == 0) != row.inverting
            if a is None or a >= te:
                why = why or f"edge {i + 1}: A does not cross 50 % in the half period"
                continue
            if x is None or x >= te:
                why = why or f"edge {i + 1}: X does not cross 50 % in the half period"
                continue
            worst = max(worst, x - a)
            if x - a > SWEEP_DELAY:
                why = why or f"edge {i + 1}: delay {1e9 * (x - a):.2f} ns > {1e9 * SWEEP_DELAY:g} ns"
            if ve is None or (x_high and ve < (1 - SWEEP_SETTLE) * vh) or (not x_high and ve > SWEEP_SETTLE * vh):
                why = why or f"edge {i + 1}: X not within {SWEEP_SETTLE:.0%} of its rail at the half period's end"
        out.append({"vddl": vl, "works": not why, "why": why, "worst_delay": worst})
    return out


# ---- the bench ----------------------------------------------------------------------------
def _sweep_vddls(vh: float, floor: float) -> list[float]:
    """2/3 VDDH rounded down to the step grid (1.80 -> 1.200, 1.62 -> 1.075), down to `floor`."""
    top = math.floor(2 * vh / 3 / SWEEP_STEP + 1e-6) * SWEEP_STEP
    n = int(round((top - floor) / SWEEP_STEP))
    return [round(top - i * SWEEP_STEP, 4) for i in range(n + 1)]


class _Pool:
    """-j worker threads, each running one ngspice process at a time; a task may add tasks
    (second pass, next sweep chunk); lower priority number first."""

    def __init__(self, jobs: int):
        self.jobs, self.q, self.n, self.err = jobs, queue.PriorityQueue(), itertools.count(), []
        self.pending = 0
        self.lock = threading.Lock()
        self.done = threading.Condition(self.lock)

    def add(self, prio: int, fn, *args) -> None:
        with self.lock:
            self.pending += 1
        self.q.put((prio, next(self.n), fn, args))

    def _worker(self) -> None:
        while True:
            prio, _, fn, args = self.q.get()
            if fn is None:
                return
            try:
                if not self.err:
                    fn(*args)
            except BaseException as e:          # noqa: BLE001 - re-raised in run()
                self.err.append(e)
            with self.lock:
                self.pending -= 1
                self.done.notify_all()

    def run(self) -> None:
        ts = [threading.Thread(target=self._worker, daemon=True) for _ in range(self.jobs)]
        for t in ts:
            t.start()
        with self.lock:
            while self.pending:
                self.done.wait()
        for _ in ts:
            self.q.put((1 << 30, next(self.n), None, ()))
        for t in ts:
            t.join()
        if self.err:
            raise self.err[0]


def measure(cells=DEFAULT_CELLS, conditions=CONDITIONS, kinds=KINDS, jobs: int | None = None,
            workdir: Path | None = None, pex_dir: Path = PEX_DIR, long_hold: float = LONG_HOLD,
            fo4_load: bool = True, sweep: bool = True, sweep_floor: float = SWEEP_FLOOR,
            sweep_chunk: int = SWEEP_CHUNK, drive: bool = True, log=print) -> dict:
    """Run the bench; returns the results.json content:
      rows        the DUT netlists (file, sha256, how read)
      conditions  the conditions run
      main        {row: {condition: figures}} from the 20 ns-hold run
      long        {row: {condition: figures}} re-run with the long hold (rows with an edge
                  incomplete in 20 ns only)
      fo4         {condition: {rise, fall, mean}} kit inv_2 FO4 from the same run
      fo4_load    {row: {condition: figures}} X loaded by 4 x own C_in only (tt 27C)
      drive       {row: {condition: figures}} X loaded by DRIVE_MULT x the bench load (tt 27C, ss 125C)
      min_vddl    {row: {corner: {last_working, first_fail, steps}}}
      bench       the bench constants, wall time
    Figures in SI units (s, J, A, F, V).  Writes only run folders under `workdir` (default
    build/convbench/run) and the kit extraction (build/convbench/kitpex)."""
    workdir = Path(workdir) if workdir is not None else BUILD / "run"
    jobs = jobs or cores()
    conditions = list(conditions)
    rows = rows_for(cells, kinds, pex_dir, BUILD)
    if not rows:
        raise BenchError("no rows: give --cells and/or kit kinds")
    t0 = time.time()
    res: dict = {"rows": [r.public() for r in rows],
                 "conditions": [asdict(c) | {"key": c.key, "label": c.label} for c in conditions],
                 "main": {r.key: {} for r in rows}, "long": {r.key: {} for r in rows}, "fo4": {},
                 "fo4_load": {r.key: {} for r in rows}, "drive": {r.key: {} for r in rows},
                 "min_vddl": {r.key: {} for r in rows}}
    pool = _Pool(jobs)
    lock = threading.Lock()

    def say(msg):
        log(f"convbench  {msg} ({time.time() - t0:.0f} s)")

    def run_cond(kind: str, c: Condition, rs: list[Row], hold: float, load=None):
        text, t = main_deck(c, rs, hold, load)
        meas, dc = run_deck(text, workdir / kind / c.key)
        m, fo4 = main_metrics(c, rs, meas, dc, t)
        with lock:
            if kind == "main":
                res["fo4"][c.key] = fo4
            for k, v in m.items():
                if isinstance(load, dict):
                    v["c_load"], v["fo4_same_run"] = load[k], fo4.get("mean")
                res[{"main": "main", "long": "long", "fo4load": "fo4_load", "drive": "drive"}[kind]][k][c.key] = v
        say(f"{c.key} {kind}: done")
        if kind != "main":
            return
        slow = [r for r in rs if not m[r.key]["complete"]]
        if slow and long_hold > HOLD:
            pool.add(1, run_cond, "long", c, slow, long_hold)
        if drive and c in DRIVE_CONDITIONS:
            pool.add(1, run_cond, "drive", c, rs, HOLD, DRIVE_MULT)
        if fo4_load and c in FO4_LOAD_CONDITIONS:
            ok = [r for r in rs if m[r.key]["cin"]]
            if ok:
                pool.add(1, run_cond, "fo4load", c, ok, HOLD, {r.key: N_LOAD * m[r.key]["cin"] for r in ok})

    def run_sweep(sc: tuple, r: Row, vls: list[float], start: int, steps: list):
        chunk = vls[start:start + sweep_chunk]
        meas, _ = run_deck(sweep_deck(sc, r, chunk),
                           workdir / "sweep" / f"{sc[0]}_{sc[1]:g}C_{r.key.replace('/', '_')}_{start}")
        steps = steps + sweep_judge(r, sc[2], chunk, meas)
        if all(st["works"] for st in steps) and start + sweep_chunk < len(vls):
            pool.add(2, run_sweep, sc, r, vls, start + sweep_chunk, steps)     # all worked: go lower
            return
        last = None
        for st in steps:              # from the 2/3 point down; stop at the first failure
            if not st["works"]:
                break
            last = st["vddl"]
        fail = next((st for st in steps if not st["works"]), None)
        with lock:
            res["min_vddl"][r.key][f"{sc[0]}_{sc[1]:g}C_{sc[2]:.2f}"] = {
                "last_working": last, "start": vls[0], "floor": vls[-1], "first_fail": fail,
                "works_again_below": [st["vddl"] for st in steps if st["works"] and fail and st["vddl"] < fail["vddl"]],
                "steps": steps}
        say(f"lowest working VDDL {sc[0]} {sc[1]:g}C {r.key}: "
            + (f"{last:.3f} V" if last is not None else f"none (fails at {vls[0]:.3f} V)"))

    for c in conditions:
        pool.add(0, run_cond, "main", c, rows, HOLD)
    if sweep:
        for sc in SWEEP_CORNERS:
            if any((c.proc, c.temp, c.vddh) == sc for c in conditions):
                for r in rows:
                    pool.add(2, run_sweep, sc, r, _sweep_vddls(sc[2], sweep_floor), 0, [])
    pool.run()
    # keep the condition order of the input
    for part in ("main", "long", "fo4_load", "drive"):
        for k in res[part]:
            res[part][k] = {c.key: res[part][k][c.key] for c in conditions if c.key in res[part][k]}
    res["fo4"] = {c.key: res["fo4"][c.key] for c in conditions}
    res["bench"] = {"edge_s": EDGE, "hold_s": HOLD, "long_hold_s": long_hold, "n_load": N_LOAD, "c_extra_F": C_EXTRA,
                    "drive_mult": DRIVE_MULT,
                    "gmin": GMIN, "sweep": {"step": SWEEP_STEP, "floor": sweep_floor, "period": SWEEP_PERIOD,
                                            "periods": SWEEP_PERIODS, "max_delay": SWEEP_DELAY, "settle": SWEEP_SETTLE,
                                            "chunk": sweep_chunk},
                    "wall_s": time.time() - t0, "jobs": jobs}
    return res


# ---- report -------------------------------------------------------------------------------
def _ns(x):
    return "–" if x is None else (f"{x * 1e9:#.3g}" if x * 1e9 < 100 else f"{x * 1e9:.0f}")


def _edge_txt(res: dict, rk: str, ck: str, which: str) -> str:
    m = res["main"][rk][ck]
    if m[f"{which}_status"] == "ok":
        return _ns(m[which])
    hold_ns = f"{m['hold'] * 1e9:g}"
    first = f">{hold_ns}" if m[f"{which}_status"] == "no switch" else f"A stuck>{hold_ns}"
    lg = res["long"].get(rk, {}).get(ck)
    if lg:
        lh = f"{lg['hold'] * 1e9:g}"
        if lg[f"{which}_status"] == "ok":
            return f"{first} [{_ns(lg[which])}]"
        return f"{first} [no switch in {lh}]" if lg[f"{which}_status"] == "no switch" else f"{first} [A stuck in {lh}]"
    return first


def _fj(x):
    return "–" if x is None else f"{x * 1e15:.1f}"


def _na(x):
    return "–" if x is None else f"{x * 1e9:.3g}"


def _v(x):
    return "–" if x is None else f"{x:.3f}"


def tables(res: dict) -> list[str]:
    rows, conds = res["rows"], [Condition(**{k: v for k, v in c.items() if k not in ("key", "label")}) for c in res["conditions"]]
    L = []
    lbl = {"kit_sch": "kit lsbuf_lh_isowell_4 (schematic)", "kit_pex": "kit lsbuf_lh_isowell_4 (extracted R+C, our recipe)",
           "pex": "(extracted R+C)", "sch": "(schematic)"}

    def name(r):
        return lbl[r["kind"]] if r["kind"].startswith("kit") else f"{r['cell'].replace('alder_sc__', '')} {lbl[r['kind']]}"

    L += ["### Delays tpLH / tpHL (ns), A 50 % -> X 50 %", "",
          "| cell | netlist | " + " | ".join(c.label for c in conds) + " |",
          "|---|---|" + "---|" * len(conds)]
    for r in rows:
        cells = [f"{_edge_txt(res, r['key'], c.key, 'tpLH')} / {_edge_txt(res, r['key'], c.key, 'tpHL')}" for c in conds]
        L.append(f"| {name(r)} | `{r['netlist']}` | " + " | ".join(cells) + " |")
    L += ["", "### Worst edge in FO4 units (FO4 of kit inv_2 at that condition, row below)", "",
          "| cell | netlist | " + " | ".join(c.label for c in conds) + " |", "|---|---|" + "---|" * len(conds)]
    for r in rows:
        cells = []
        for c in conds:
            m, fo4 = res["main"][r["key"]][c.key], res["fo4"].get(c.key, {}).get("mean")
            if m["worst_fo4"] is not None:
                cells.append(f"{m['worst_fo4']:.2f}")
            elif fo4:
                cells.append(f">{m['hold'] / fo4:.0f}")
            else:
                cells.append("–")
        L.append(f"| {name(r)} | `{r['netlist']}` | " + " | ".join(cells) + " |")
    L.append("| FO4 (ps): rise / fall / mean | kit inv_2 -> 4 kit inv_2 | " + " | ".join(
        (f"{res['fo4'][c.key]['rise'] * 1e12:.1f} / {res['fo4'][c.key]['fall'] * 1e12:.1f} / "
         f"**{res['fo4'][c.key]['mean'] * 1e12:.1f}**") if res["fo4"].get(c.key) else "–" for c in conds) + " |")
    L += ["", "### Every figure, one line per cell and condition", "",
          "Energies per cycle (one rise + one fall), fJ: DUT VDDH / DUT VDDL / feeder VDDL. Static currents, nA, "
          "A low / A high (+ = drawn from the supply, − = pushed into it). C_in, fF: the larger of the two edges.", "",
          "‡: in at least one input state (A at its rail) the DC operating point's output differs from the output "
          "the transient left at the end of that state's hold (the long hold where the row has one): a cell that "
          "does not switch, whose latch has another DC solution. The DC figures of that row are not the state the "
          "cell is in.", "",
          "| condition | cell | netlist | tpLH ns | tpHL ns | worst / FO4 | E fJ VDDH / VDDL / feeder | "
          "I(VDDH) nA A lo / hi | I(VDDL) nA A lo / hi | VOH / VOL V | C_in fF |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in conds:
        for r in rows:
            m = res["main"][r["key"]][c.key]
            e, mark = (m["energy"], "") if m["complete"] else ({}, "")
            lg = res["long"].get(r["key"], {}).get(c.key)
            if not m["complete"] and lg and lg["complete"]:
                e, mark = lg["energy"], f" [{lg['hold'] * 1e9:g} ns hold]"
            wf = f"{m['worst_fo4']:.2f}" if m["worst_fo4"] is not None else "–"
            flag = (lg or m).get("dc_differs_from_tran")
            L.append(f"| {c.label} | {name(r)} | `{r['netlist']}` | {_edge_txt(res, r['key'], c.key, 'tpLH')} | "
                     f"{_edge_txt(res, r['key'], c.key, 'tpHL')} | {wf} | "
                     f"{_fj(e.get('dut_vddh'))} / {_fj(e.get('dut_vddl'))} / {_fj(e.get('feeder_vddl'))}{mark} | "
                     f"{_na(m.get('i_vddh_A_low'))} / {_na(m.get('i_vddh_A_high'))} | "
                     f"{_na(m.get('i_vddl_A_low'))} / {_na(m.get('i_vddl_A_high'))} | "
                     f"{_v(m['VOH'])} / {_v(m['VOL'])}{' ‡' if flag else ''} | "
                     f"{_fj(m['cin'])} |")
    if any(res["min_vddl"][r["key"]] for r in rows):
        keys = sorted({k for r in rows for k in res["min_vddl"][r["key"]]}, key=lambda s: (s[:2] != "tt", s))
        L += ["", "### Lowest working VDDL (V)", "",
              "| cell | netlist | " + " | ".join(k.replace("_", " ") for k in keys) + " | first failing step |",
              "|---|---|" + "---|" * len(keys) + "---|"]
        for r in rows:
            cells, fails = [], []
            for k in keys:
                mv = res["min_vddl"][r["key"]].get(k)
                if not mv:
                    cells.append("–")
                    continue
                lw = mv["last_working"]
                if lw is None:
                    cells.append(f"none (fails at {mv['start']:.3f})")
                elif mv["first_fail"] is None:
                    cells.append(f"≤ {lw:.3f} (floor)")
                else:
                    cells.append(f"{lw:.3f}" + (" (works again lower: " + ", ".join(f"{v:.3f}" for v in mv["works_again_below"]) + ")"
                                                if mv["works_again_below"] else ""))
                if mv["first_fail"]:
                    fails.append(f"{k.split('_')[0]}: {mv['first_fail']['vddl']:.3f} V, {mv['first_fail']['why']}")
            L.append(f"| {name(r)} | `{r['netlist']}` | " + " | ".join(cells) + " | " + "; ".join(fails) + " |")
    fl = [(c, r) for c in conds for r in rows if res["fo4_load"][r["key"]].get(c.key)]
    if fl:
        L += ["", "### Paper comparison: delay into a fanout-of-4 load (capacitor of 4 x own C_in, at VDDH)", "",
              "| condition | cell | netlist | C_load fF | tpLH / tpHL ns | worst / FO4 |", "|---|---|---|---|---|---|"]
        for c, r in fl:
            m = res["fo4_load"][r["key"]][c.key]
            fo4 = res["fo4"][c.key]["mean"]
            w = f"{m['worst'] / fo4:.2f}" if m["worst"] is not None else "–"
            L.append(f"| {c.label} | {name(r)} | `{r['netlist']}` | {m['c_load'] * 1e15:.2f} | "
                     f"{_ns(m['tpLH']) if m['tpLH_status'] == 'ok' else '>' + format(m['hold'] * 1e9, 'g')} / "
                     f"{_ns(m['tpHL']) if m['tpHL_status'] == 'ok' else '>' + format(m['hold'] * 1e9, 'g')} | {w} |")
    dl = [(c, r) for c in conds for r in rows if res.get("drive", {}).get(r["key"], {}).get(c.key)]
    if dl:
        mult = res["bench"].get("drive_mult", DRIVE_MULT)
        L += ["", f"### Drive: delays into {mult} x the bench load ({mult * N_LOAD} x kit inv_2 + "
              f"{mult * C_EXTRA * 1e15:g} fF at VDDH)", "",
              "| condition | cell | netlist | tpLH / tpHL ns | worst ns |", "|---|---|---|---|---|"]
        for c, r in dl:
            m = res["drive"][r["key"]][c.key]
            L.append(f"| {c.label} | {name(r)} | `{r['netlist']}` | "
                     f"{_ns(m['tpLH']) if m['tpLH_status'] == 'ok' else '>' + format(m['hold'] * 1e9, 'g')} / "
                     f"{_ns(m['tpHL']) if m['tpHL_status'] == 'ok' else '>' + format(m['hold'] * 1e9, 'g')} | "
                     f"{_ns(m['worst']) if m['worst'] is not None else '–'} |")
    return L


# ---- issue-12 targets ----------------------------------------------------------------------
# Each target of issue 12 for the DCVS cells, judged on the extracted rows (pex) beside the kit
# lsbuf extracted with our recipe (kit_pex) in the same run. id = its row id on reports/unmet.md.
TARGET_CELLS = ("lsdcvs_1", "lsdcvs_2")
T_WORST_TT12 = 0.45e-9          # worst edge at tt/1.2
T_PERIOD_EDGE = 1.0e-9          # both edges, 2 ns period
T_SLOW_SSM40 = 2.0e-9           # slow edge, ss -40C/0.81, ideal input
T_LEAK_X = 2.0                  # VDDH leakage vs the kit's, each input state
SPEED_TARGETS = (("tt1v2", "tt_27C_1.80_1.20", "worst", T_WORST_TT12),
                 ("tt0v9", "tt_27C_1.80_0.90", "both", T_PERIOD_EDGE),
                 ("ss125-1v08", "ss_125C_1.62_1.08", "both", T_PERIOD_EDGE),
                 ("ss125-0v81", "ss_125C_1.62_0.81", "both", T_PERIOD_EDGE),
                 ("ssm40-0v81", "ss_-40C_1.62_0.81_ideal", "worst", T_SLOW_SSM40))
LEAK_CONDITIONS = ("tt_27C_1.80_1.20", "ss_125C_1.62_1.08")
ENERGY_CONDITIONS = ("tt_27C_1.80_1.20", "tt_27C_1.80_0.90", "ss_125C_1.62_1.08")
TARGET_CONDITIONS = tuple(parse_condition(k) for k in
                          dict.fromkeys([t[1] for t in SPEED_TARGETS] + list(LEAK_CONDITIONS) + list(ENERGY_CONDITIONS)))


def _edges_ok(m: dict | None) -> bool:
    return bool(m) and m.get("tpLH_status") == "ok" and m.get("tpHL_status") == "ok"


def targets(res: dict) -> list[dict]:
    """[{id, target, met, measured, values}] for every issue-12 target that `res` (a `measure`
    result with the kit_pex and pex rows at TARGET_CONDITIONS, drive on) can judge. A figure the
    run lacks (an edge that did not complete) counts as not met."""
    kit = f"{KIT_LS}/kit_pex"
    main = res["main"]
    out = []

    def ns(x):
        return "none" if x is None else f"{x * 1e9:.3g}"

    for cell in TARGET_CELLS:
        rk = f"{cell}/pex"
        if rk not in main:
            continue
        for tid, ck, how, lim in SPEED_TARGETS:
            m = main[rk].get(ck)
            if m is None:
                continue
            lh, hl = m.get("tpLH"), m.get("tpHL")
            ok = _edges_ok(m) and (max(lh, hl) <= lim if how == "worst" else max(lh, hl) < lim)
            out.append({"id": f"conv-speed-{cell}-{tid}", "met": ok, "values": (lh, hl),
                        "target": (f"worst edge <= {lim * 1e9:g} ns" if how == "worst" else
                                   f"both edges < {lim * 1e9:g} ns") + f" at {ck}",
                        "measured": f"{ns(lh)} / {ns(hl)} ns"})
        if kit in main and "tt_27C_1.80_1.20" in main[rk]:
            c, ck_ = main[rk]["tt_27C_1.80_1.20"].get("cin"), main[kit]["tt_27C_1.80_1.20"].get("cin")
            out.append({"id": f"conv-cin-{cell}", "met": c is not None and ck_ is not None and c <= ck_,
                        "values": (c, ck_), "target": "C_in <= the kit lsbuf's (extracted, same run, tt/1.2)",
                        "measured": f"{(c or 0) * 1e15:.2f} vs kit {(ck_ or 0) * 1e15:.2f} fF"})
        for ck in LEAK_CONDITIONS:
            if kit not in main or ck not in main[rk]:
                continue
            ours = [main[rk][ck].get(f"i_vddh_{s}") for s in ("A_low", "A_high")]
            theirs = [main[kit][ck].get(f"i_vddh_{s}") for s in ("A_low", "A_high")]
            ok = all(o is not None and t is not None and o <= T_LEAK_X * max(t, 1e-15) for o, t in zip(ours, theirs))
            out.append({"id": f"conv-leak-{cell}-{ck}", "met": ok, "values": (ours, theirs),
                        "target": f"VDDH leakage <= {T_LEAK_X:g} x the kit lsbuf's in each input state at {ck}",
                        "measured": " / ".join(f"{(o or 0) * 1e9:.3g}" for o in ours) + " vs kit "
                        + " / ".join(f"{(t or 0) * 1e9:.3g}" for t in theirs) + " nA (A low / A high)"})
        for ck in ENERGY_CONDITIONS:
            if kit not in main or ck not in main[rk]:
                continue
            def e(m):
                en = m.get("energy") or {}
                if en.get("dut_vddh") is None or en.get("dut_vddl") is None:
                    return None
                return en["dut_vddh"] + en["dut_vddl"]
            eo, ek = e(main[rk][ck]), e(main[kit][ck])
            out.append({"id": f"conv-energy-{cell}-{ck}", "met": eo is not None and ek is not None and eo <= ek,
                        "values": (eo, ek), "target": f"energy per cycle (DUT VDDH + VDDL) <= the kit lsbuf's at {ck}",
                        "measured": f"{(eo or 0) * 1e15:.1f} vs kit {(ek or 0) * 1e15:.1f} fJ"})
    drv = res.get("drive", {})
    a, b = drv.get("lsdcvs_1/pex", {}), drv.get("lsdcvs_2/pex", {})
    keys = [c.key for c in DRIVE_CONDITIONS if c.key in a and c.key in b]
    if keys:
        w = [(a[k].get("worst"), b[k].get("worst")) for k in keys]
        ok = all(x is not None and y is not None and y < x for x, y in w)
        out.append({"id": "conv-drive-lsdcvs_2", "met": ok, "values": w,
                    "target": f"lsdcvs_2 worst edge below lsdcvs_1's into {DRIVE_MULT} x the bench load at " + ", ".join(keys),
                    "measured": "; ".join(f"{k}: {ns(y)} vs {ns(x)} ns" for k, (x, y) in zip(keys, w))})
    return out


def target_lines(res: dict) -> list[str]:
    ts = targets(res)
    if not ts:
        return []
    L = ["", "### Issue-12 targets (extracted rows beside the kit lsbuf extracted, same run)", "",
         "A target not met is a row of reports/unmet.md with the same id (tests/test_converter_targets.py "
         "re-measures and checks both ways).", "",
         "| id | target | measured | met |", "|---|---|---|---|"]
    for t in ts:
        L.append(f"| {t['id']} | {t['target']} | {t['measured']} | {'yes' if t['met'] else 'NO'} |")
    return L


def netlist_lines(res: dict) -> list[str]:
    L = ["| row | netlist | sha256 (12) | how read |", "|---|---|---|---|"]
    for r in res["rows"]:
        L.append(f"| {r['key']} | `{r['netlist']}` | {r['sha']} | {r['note']} |")
    return L


def report(res: dict, argv: list[str]) -> str:
    b = res["bench"]
    sw = b["sweep"]
    cmd = "make bench-converters" if not argv else "python bench/converters.py " + " ".join(argv)
    L = ["# Converter bench (issue 12)", "",
         f"Generated by `bench/converters.py` (`make bench-converters`; this file: `{cmd}`). Regenerate with "
         "`make pex && make bench-converters` (the extracted rows read build/pex/). Raw results: "
         "build/convbench/results.json. Do not edit by hand.", "",
         "## Bench", "",
         "- Chain: ideal source (0 → VDDL, 50 ps 0–100 % edges) → kit `sky130_fd_sc_hd__inv_2` on VDDL "
         "(VPWR = VPB = VDDL, its own supply: *feeder VDDL*) → 0 V probe → DUT pin A → DUT (VPWR = VPB = *DUT VDDH*, "
         "VDDL / LOWLVPWR = *DUT VDDL*, each its own source; VGND = VNB = 0) → X → 4 × kit inv_2 on VDDH (own supply) "
         "+ 5 fF. *Ideal A* conditions: the 50 ps source straight on A (the kit inv_2 feeder itself stalls at ss −40C "
         "0.81 V). Side inputs of multi-input converters: the non-controlling value from their own kit inv_2 feeder.",
         f"- Models: the section of `combined/sky130.lib.spice` that `tech/corners.py` names (sf/fs mapping there), as a flat include (alder.char.common.model_line); "
         f"ngspice through alder/spice.py (one thread); gear, reltol 1e-4, gmin {GMIN:g}; one ngspice process per "
         "condition with every row as a copy.",
         f"- Delays: single edges, A at VDDL/2 → X at VDDH/2; tpLH = X rising, tpHL = X falling. A rises after a "
         f"{b['hold_s'] * 1e9:g} ns hold and falls after another (the previous state settled; the DC operating point "
         f"precedes the first). An edge whose X does not cross inside its {b['hold_s'] * 1e9:g} ns hold is not a "
         f"number: shown as `>{b['hold_s'] * 1e9:g}`; the row is then re-run at that condition with a "
         f"{b['long_hold_s'] * 1e9:g} ns hold and the value there is shown in brackets (`[no switch in ...]` if it "
         "still does not switch). `A stuck` = the feeder did not bring A across VDDL/2 inside the hold (the kit "
         "inv_2 on VDDL at ss −40C 0.81 V: hence the *ideal A* conditions; a figure in brackets there is from A's slow "
         "50 % crossing, not a converter delay).",
         "- FO4: kit inv_2 (ideal 50 ps input, 0 → VDDH) driving 4 kit inv_2 at VDDH, mean of its rise and fall, "
         "measured in the same ngspice run as the condition. Worst edge in FO4 units = max(tpLH, tpHL) / FO4.",
         "- Energy per cycle per supply (one rise + one fall): −∫ I·V over the two holds after the edges, less the "
         "DC (static) current of each settled state times the hold; shown only when both edges complete (from the "
         "long-hold run, marked, when they complete only there). Feeder energy: the switching feeder alone.",
         "- Static current: DC operating points with A low and A high, gmin 1e-15. Sign: + = current drawn from the "
         "supply; a negative VDDL current is current pushed into VDDL. VOH / VOL: the DC output in the two states.",
         "- Input capacitance: the charge through the 0 V probe into A over each edge's hold / VDDL; the larger of "
         "the rising and falling edge is reported (the larger is the figure, as a load on the driver). An edge counts "
         "only if A ends its hold within 10 % of its rail.",
         f"- Lowest working VDDL (tt 27C and ss 125C): VDDL stepped down from 2/3 VDDH in {sw['step'] * 1e3:g} mV "
         f"steps (to {sw['floor']:g} V), a {sw['period'] * 1e9:g} ns period square wave through the feeder (same "
         f"VDDL), {sw['periods']} periods. Works = every edge: A and X cross 50 % inside the half period, A → X "
         f"within {sw['max_delay'] * 1e9:g} ns, and X within {sw['settle']:.0%} of its rail at the end of the half "
         "period. Reported: the last VDDL that works, going down, before the first that fails. The start is 2/3 VDDH "
         f"rounded down to the step grid (tt 1.200 V, ss 1.075 V); steps are simulated {sw['chunk']} to an ngspice "
         "run, and the next run only when all of them work.",
         "- Paper comparison (Kulkarni & Sylvester 2004, under 2 FO4 at VDDL = 2/3 VDDH, best 1.75 FO4): the same "
         "chain with X loaded only by a capacitor of 4 × the row's own measured C_in (that condition) in place of "
         "the 4 × inv_2 + 5 fF; delays in FO4 units of the same condition.",
         "- Kit lsbuf: `sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4`, LOWLVPWR = VDDL. Schematic row: the kit SPICE read "
         "in place, node `a_424_82#` tied to VGND — it joins only nfet sources there and floats, so the cell never "
         "switches; the kit CDL has VGND at that place (/work/shared/reference/kit_level_shifter_notes.md; "
         "bench/ls_kit_compare.py does the same). Extracted row: our Magic R+C recipe (alder/pex.py `rc_recipe`, "
         "the one `make pex` uses) on the kit GDS read in place; see the netlist table for what it found at that node.",
         "", "## Netlists", ""]
    L += netlist_lines(res)
    L += ["", "## Results", ""]
    L += tables(res)
    L += target_lines(res)
    L += [""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", nargs="*", default=list(DEFAULT_CELLS))
    ap.add_argument("--kinds", nargs="*", default=list(KINDS), help=f"rows: {' '.join(KINDS)}")
    ap.add_argument("--conditions", nargs="*", default=None, help="keys, e.g. tt_27C_1.80_1.20 ss_-40C_1.62_0.81_ideal")
    ap.add_argument("-j", type=int, default=cores())
    ap.add_argument("--long-hold-ns", type=float, default=LONG_HOLD * 1e9)
    ap.add_argument("--sweep-floor", type=float, default=SWEEP_FLOOR)
    ap.add_argument("--no-sweep", action="store_true")
    ap.add_argument("--no-report", action="store_true", help="print only; write neither results.json nor the report")
    a = ap.parse_args(argv)
    try:
        conds = [parse_condition(s) for s in a.conditions] if a.conditions else list(CONDITIONS)
        res = measure(a.cells, conds, a.kinds, jobs=a.j, long_hold=a.long_hold_ns * 1e-9, sweep=not a.no_sweep,
                      sweep_floor=a.sweep_floor, log=lambda s: print(s, file=sys.stderr, flush=True))
    except BenchError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(tables(res)))
    print(f"\nwall time {res['bench']['wall_s']:.0f} s (-j {a.j})")
    if not a.no_report:
        write_atomic(RESULTS, json.dumps(res, indent=1, sort_keys=True) + "\n")
        write_atomic(REPORT, report(res, argv))
        print(f"wrote {_rel(REPORT)} and {_rel(RESULTS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
