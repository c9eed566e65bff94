"""Extracted cells against their Verilog models (issue 33; issue 1's check "ngspice on the
Magic-extracted netlist with parasitics matches the Verilog model at a typical and a slow
corner").

    .venv/bin/python -m alder.funcsim [--verilog verilog/alder_sc.v] [--netlist-dir build/pex]
                                      [--cells ...] [-j N] [--no-cache] [--cache-dir DIR]

What it runs, for every laid-out cell:
- Cells with logic (comb, levelshifter, seq, tie): one stimulus, written here from cell.toml
  (pins, their related_power_pin, the flip-flop's clock), is given twice:
  - to ngspice on the Magic R+C extraction (build/pex, alder.pex) at the CI corners tt 27 C /
    1.80 V and ss 125 C / 1.62 V, with VDDL at both of each corner's values (1.20, 0.90; 1.08,
    0.81) for a cell with a VDDL pin (a cell without one runs once per process/temperature);
  - to Icarus on the Verilog model file (both variants: functional and USE_POWER_PINS).
  At every sample time each output's voltage is read; the Verilog value there must be the
  same bit, and the voltage must be full swing: a 1 at least VPWR - SWING_TOL * VPWR, a 0 at
  most SWING_TOL * VPWR (the output's own supply is VPWR in every cell). An x or z from the
  model where a bit is due is a mismatch.
- Stimulus: inputs are driven at their own supply (VDDL for pins whose related_power_pin is
  VDDL), ramps of EDGE ns, every output loaded with LOAD_F.
  - combinational and level converters: every input vector (binary order, then back to the
    first), each held COMB_HOLD ns and sampled at its end;
  - flip-flops: at least FLOP_VECTORS clocked vectors, every combination of the data and select
    inputs at least twice, in a seeded random order (random.Random(cell name)); per cycle of
    CYCLE ns the inputs change with the clock falling, Q is sampled just before the rising edge
    (no transparency while CLK is low), the inputs change to other random values while CLK is
    high, and Q is sampled just before the clock falls (the captured bit; no transparency while
    CLK is high). Q before the first rising edge is not compared (the model holds x there).
  - tie cells: the supplies ramp up from 0 V over TIE_RAMP ns (a power-up transient), the
    outputs are sampled at TIE_SAMPLE ns.
- Cells with no logic (tap, fill): a stated DC test on their Magic extraction (alder.lvs.extract,
  the LVS recipe; Magic's R extraction stops on a cell with no device): each supply pin driven by its own source at a distinct voltage; the nets
  must be what the cell is (tap: VPWR with VPB, VGND with VNB; fill: four separate nets, Magic's
  "Ports ... are electrically shorted" names a merge) and no source may carry more than
  DC_LEAK_A at the operating point.

The decks are written here, not by the characterizer (alder.char); they share only
alder.spice (the ngspice launcher and the kit's model sections) and tech.corners (the corner
values).  Results: build/funcsim/results.json; exit 1 when any cell fails, each failing cell
named on its own line.
"""
from __future__ import annotations

import argparse
import hashlib
import itertools
import json
import random
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as C
from . import spice
from .tools import cores, require, write_atomic

sys.path.insert(0, str(C.ROOT))
from tech import corners as K  # noqa: E402

OUT = C.BUILD / "funcsim"
VERILOG = C.ROOT / "verilog" / "alder_sc.v"
PEX_DIR = C.BUILD / "pex"
GDS_DIR = C.BUILD / "gds"

SWING_TOL = 0.05        # a 1 within 5 % of VPWR below VPWR, a 0 within 5 % of VPWR above 0 V
EDGE = 0.1              # ns, 0-100 % input ramp
LOAD_F = 5e-15          # F on every output
COMB_HOLD = 6.0         # ns per combinational vector
CYCLE = 8.0             # ns per flip-flop vector
FLOP_VECTORS = 24       # at least this many clocked vectors
TIE_RAMP, TIE_SAMPLE = 1.0, 10.0   # ns
TSTEP = 0.1             # ns: .tran step, which ngspice also takes as its largest step
DC_LEAK_A = 1e-12       # A, most any supply source of a tap or fill may carry
VARIANTS = ("functional", "power_pins")


class FuncsimError(Exception):
    """Bad input (the message names the file)."""


# ------------------------------------------------------------------ cells --
@dataclass
class CellInfo:
    name: str
    full: str
    kind: str
    inputs: list[str]
    outputs: list[str]
    domain: dict[str, str]          # input pin -> supply it swings to (VPWR or VDDL)
    supplies: list[str]
    clock: str = ""
    next_state: str = ""

    @property
    def has_vddl(self) -> bool:
        return "VDDL" in self.supplies


def cell_info(cell: C.Cell) -> CellInfo:
    path = cell.folder / "cell.toml"
    try:
        d = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise FuncsimError(f"{path}: {e}") from None
    pins = d.get("pins", [])
    ins = [p["name"] for p in pins if p.get("direction") == "input"]
    outs = [p["name"] for p in pins if p.get("direction") == "output"]
    dom = {p["name"]: p.get("related_power_pin", "VPWR") for p in pins if p.get("direction") == "input"}
    for pin, sup in dom.items():
        if sup not in ("VPWR", "VDDL"):
            raise FuncsimError(f"{path}: pin {pin} related_power_pin {sup!r} is neither VPWR nor VDDL")
    clock, nxt = "", ""
    if cell.kind == "seq":
        clock = d.get("ff", {}).get("clocked_on", "")
        nxt = d.get("ff", {}).get("next_state", "")
        if clock not in ins or not nxt:
            raise FuncsimError(f"{path}: flip-flop without clocked_on (an input pin) and next_state in [ff]")
    return CellInfo(cell.name, cell.full, cell.kind, ins, outs, dom,
                    list(d.get("supplies", ["VPWR", "VGND", "VPB", "VNB"])), clock, nxt)


# -------------------------------------------------------------- stimulus --
@dataclass
class Stimulus:
    """events: (t ns, {pin: bit}); samples: (t ns, compared?) in time order; labels: what each
    sample holds (the inputs applied, or those at the last rising clock edge)."""
    events: list[tuple[float, dict[str, int]]] = field(default_factory=list)
    samples: list[tuple[float, bool]] = field(default_factory=list)
    labels: list[str] = field(default_factory=list)
    stop: float = 0.0
    supply_ramp: float = 0.0        # ns, 0 = supplies steady from t = 0


def next_state(expr: str, values: dict[str, int], where: str = "cell.toml") -> int:
    """A Liberty next_state (& | ^ ! * + and parentheses) evaluated on 0/1 values."""
    e = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    names = set(re.findall(r"[A-Za-z_]\w*", e))
    if not re.fullmatch(r"[A-Za-z0-9_~&|^() ]+", e) or names - set(values):
        raise FuncsimError(f"{where}: next_state {expr!r}: unsupported, or names a pin the cell lacks")
    return eval(e, {"__builtins__": {}}, dict(values)) & 1   # noqa: S307 (checked above)


def flop_vectors(ci: CellInfo) -> list[dict[str, int]]:
    """Every combination of the data and select inputs twice (at least FLOP_VECTORS vectors),
    in a random order seeded by the cell's name; the first one loads a state that does not
    depend on the flop's unknown power-up state (next_state equal for IQ 0 and 1)."""
    data = [p for p in ci.inputs if p != ci.clock]
    combos = [dict(zip(data, bits)) for bits in itertools.product((0, 1), repeat=len(data))]
    rng = random.Random(ci.full)
    vecs = combos * 2
    while len(vecs) < FLOP_VECTORS:
        vecs.append(rng.choice(combos))
    rng.shuffle(vecs)
    where = f"cells/{ci.name}/cell.toml"
    k = next((i for i, v in enumerate(vecs) if next_state(ci.next_state, {**v, "IQ": 0}, where)
              == next_state(ci.next_state, {**v, "IQ": 1}, where)), None)
    if k is None:
        raise FuncsimError(f"{where}: no input vector sets the flip-flop's state ({ci.next_state!r})")
    vecs.insert(0, vecs.pop(k))
    return vecs


def _vec(v: dict[str, int]) -> str:
    return " ".join(f"{p}={b}" for p, b in v.items())


def stimulus(ci: CellInfo) -> Stimulus:
    s = Stimulus()
    if ci.kind == "tie" or not ci.inputs:
        s.supply_ramp = TIE_RAMP
        s.samples = [(TIE_SAMPLE, True)]
        s.labels = [f"supplies ramped over {TIE_RAMP:g} ns"]
        s.stop = TIE_SAMPLE + 1.0
        return s
    if ci.clock:
        rng = random.Random(ci.full + "/while-high")
        data = [p for p in ci.inputs if p != ci.clock]
        for k, v in enumerate(flop_vectors(ci)):
            t0 = k * CYCLE
            s.events.append((t0, {ci.clock: 0, **v}))
            s.samples.append((t0 + 0.45 * CYCLE, k > 0))
            s.labels.append(f"CLK low, inputs {_vec(v)}, Q holds the previous capture")
            s.events.append((t0 + 0.5 * CYCLE, {ci.clock: 1}))
            s.events.append((t0 + 0.75 * CYCLE, {p: rng.randint(0, 1) for p in data}))
            s.samples.append((t0 + 0.99 * CYCLE, True))
            s.labels.append(f"CLK high, captured at the rising edge from {_vec(v)}")
        s.stop = s.samples[-1][0] + 0.5
        return s
    vecs = [dict(zip(ci.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(ci.inputs))]
    vecs.append(vecs[0])
    for k, v in enumerate(vecs):
        s.events.append((k * COMB_HOLD, v))
        s.samples.append(((k + 1) * COMB_HOLD - 0.01, True))
        s.labels.append(f"inputs {_vec(v)}")
    s.stop = s.samples[-1][0] + 0.5
    return s


# --------------------------------------------------------------- verilog --
def _bits(x: float) -> str:
    return f"{x:.3f}"


def testbench(infos: list[CellInfo], power_pins: bool) -> str:
    L = ["`timescale 1ns/1ps", "module funcsim_tb;", "  supply1 vpwr, vddl;", "  supply0 vgnd;"]
    for i, ci in enumerate(infos):
        st = stimulus(ci)
        for p in ci.inputs:
            L.append(f"  reg c{i}_{p};")
        for p in ci.outputs:
            L.append(f"  wire c{i}_{p};")
        conns = [f".{p}(c{i}_{p})" for p in ci.inputs + ci.outputs]
        if power_pins:
            conns += [f".{s}({'vgnd' if s in ('VGND', 'VNB') else 'vddl' if s == 'VDDL' else 'vpwr'})"
                      for s in ci.supplies]
        L.append(f"  {ci.full} dut{i} ({', '.join(conns)});")
        # one process per cell: its events and samples in time order (an event before a sample
        # at the same time)
        items = [(t, 0, ev) for t, ev in st.events] + [(t, 1, k) for k, (t, _) in enumerate(st.samples)]
        items.sort(key=lambda x: (x[0], x[1]))
        L.append("  initial begin")
        for p in ci.inputs:
            L.append(f"    c{i}_{p} = 1'b0;")
        now = 0.0
        fmt = " ".join("%b" for _ in ci.outputs)
        args = ", ".join(f"c{i}_{p}" for p in ci.outputs)
        for t, kind, what in items:
            if t > now:
                L.append(f"    #{_bits(t - now)};")
                now = t
            if kind == 0:
                L += [f"    c{i}_{p} = 1'b{b};" for p, b in what.items()]
            else:
                L.append(f'    $display("S {ci.name} {what} {fmt}", {args});')
        L.append("  end")
    L += ["endmodule", ""]
    return "\n".join(L)


def verilog_values(infos: list[CellInfo], verilog: Path, run_dir: Path, power_pins: bool) -> dict:
    """{cell: [[bit chars per output] per sample]} from Icarus on the model file."""
    require("iverilog", "vvp")
    if not verilog.is_file():
        raise FuncsimError(f"{verilog}: no such Verilog model file")
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(testbench(infos, power_pins))
    cmd = ["iverilog", "-g2012", "-s", "funcsim_tb", "-o", str(run_dir / "tb.vvp")]
    if power_pins:
        cmd.append("-DUSE_POWER_PINS")
    p = subprocess.run(cmd + [str(verilog), str(tb)], capture_output=True, text=True)
    (run_dir / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        first = (p.stderr.strip().splitlines() or ["(no message)"])[0]
        raise FuncsimError(f"{verilog}: iverilog failed on the model file: {first}")
    p = subprocess.run(["vvp", "-n", str(run_dir / "tb.vvp")], capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise FuncsimError(f"{verilog}: vvp failed ({p.returncode}); see {run_dir / 'vvp.log'}")
    out: dict[str, list[list[str]]] = {ci.name: [[] for _ in stimulus(ci).samples] for ci in infos}
    for ln in p.stdout.splitlines():
        f = ln.split()
        if f[:1] == ["S"] and f[1] in out:
            out[f[1]][int(f[2])] = f[3:]
    return out


# ----------------------------------------------------------------- spice --
def subckt_ports(netlist: Path, full: str) -> list[str]:
    try:
        text = netlist.read_text()
    except OSError as e:
        raise FuncsimError(f"{netlist}: cannot read the extracted netlist ({e.strerror})") from None
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == full:
            return f[2:]
    raise FuncsimError(f"{netlist}: no .subckt {full}")


def supply_values(corner: K.Corner) -> dict[str, float]:
    return {"VPWR": corner.vddh, "VPB": corner.vddh, "VGND": 0.0, "VNB": 0.0, "VDDL": corner.vddl}


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.4g}n {v:.4g}" for t, v in points)


def deck(ci: CellInfo, corner: K.Corner, netlist: Path, models: Path) -> str:
    st = stimulus(ci)
    sv = supply_values(corner)
    ports = subckt_ports(netlist, ci.full)
    known = set(ci.inputs + ci.outputs + ci.supplies)
    stray = [p for p in ports if p not in known]
    if stray:
        raise FuncsimError(f"{netlist}: port(s) {stray} of {ci.full} are no pin or supply of cells/{ci.name}/cell.toml")
    L = [f"* alder.funcsim: {ci.full} extracted ({netlist.name}) at {corner.name}",
         f".include {models}", f".include {netlist}", f".temp {corner.temp:g}", ".options klu"]
    for s in ci.supplies:
        if s in ("VPB", "VNB"):
            continue
        v = sv[s]
        if st.supply_ramp:
            L.append(f"V{s} {s.lower()} 0 PWL(0 0 {st.supply_ramp:g}n {v:g})")
        else:
            L.append(f"V{s} {s.lower()} 0 {v:g}")
    node = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "VDDL": "vddl"}
    for p in ci.inputs:
        hi = sv[ci.domain[p]]
        pts, level = [], 0
        for t, ev in st.events:
            if p in ev and ev[p] != level:
                pts += [(t, level * hi), (t + EDGE, ev[p] * hi)]
                level = ev[p]
        if not pts or pts[0][0] > 0:
            pts.insert(0, (0.0, 0.0))
        L.append(f"Vin_{p} in_{p} 0 PWL({_pwl(pts)})")
    for p in ci.outputs:
        L.append(f"Cload_{p} out_{p} 0 {LOAD_F:g}")
    conn = [node[p] if p in node else (f"in_{p}" if p in ci.inputs else f"out_{p}") for p in ports]
    L.append(f"Xdut {' '.join(conn)} {ci.full}")
    L.append(f".tran {TSTEP:g}n {st.stop:g}n")   # TSTEP is also the largest time step
    L.append(".control")
    L.append("run")
    for k, (t, _) in enumerate(st.samples):
        for p in ci.outputs:
            L.append(f"meas tran s{k}_{p} find v(out_{p}) at={t:.4g}n")
    L.append("echo FUNCSIM-DONE")
    L += [".endc", ".end", ""]
    return "\n".join(L)


def corners_for(ci: CellInfo) -> list[K.Corner]:
    """The CI corners; a cell without a VDDL pin once per process/temperature/VPWR."""
    seen, out = set(), []
    for c in K.CI:
        key = (c.proc, c.temp, c.vddh) + ((c.vddl,) if ci.has_vddl else ())
        if key not in seen:
            seen.add(key)
            out.append(c)
    return out


def _digest(*parts: str) -> str:
    h = hashlib.sha256()
    for p in parts:
        h.update(p.encode())
        h.update(b"\0")
    return h.hexdigest()


def simulate(ci: CellInfo, corner: K.Corner, netlist: Path, out: Path, cache_dir: Path,
             read_cache: bool = True) -> dict:
    """Sampled output voltages {output: [V per sample]} of one deck. Every result is kept in
    cache_dir under the digest of every text the run reads (deck, netlist, model section, init
    file); with read_cache a kept result is returned instead of simulating."""
    models = spice.model_section(corner.section, out / "models")
    text = deck(ci, corner, netlist, models)
    # the key: the deck with its two included files named by placeholders (a copy of the project
    # elsewhere writes the same deck), and the text of those files
    key = _digest(text.replace(str(netlist), "NETLIST").replace(str(models), "MODELS"),
                  netlist.read_text(), models.read_text(), spice.spiceinit_text())
    hit = cache_dir / f"{key}.json"
    if read_cache and hit.is_file():
        return json.loads(hit.read_text())
    run_dir = out / "run" / corner.opcond / ci.name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    t0 = time.perf_counter()
    spice.run(text, run_dir)
    seconds = round(time.perf_counter() - t0, 2)
    log = (run_dir / "ngspice.log").read_text(errors="replace")
    vals = {p: [] for p in ci.outputs}
    got = dict(re.findall(r"^(s\d+_\w+)\s*=\s*(\S+)", log, re.M))
    st = stimulus(ci)
    for k in range(len(st.samples)):
        for p in ci.outputs:
            v = got.get(f"s{k}_{p}".lower())
            if v is None:
                raise RuntimeError(f"{ci.full} at {corner.name}: ngspice gave no sample s{k}_{p}; see {run_dir}/ngspice.log")
            vals[p].append(float(v))
    res = {"deck": str(run_dir / "deck.sp"), "key": key, "values": vals, "seconds": seconds}
    write_atomic(hit, json.dumps(res))
    return res


# --------------------------------------------------------------- compare --
def judge(ci: CellInfo, corner: K.Corner, volts: dict[str, list[float]],
          expect: dict[str, list[list[str]]]) -> dict:
    """One cell at one corner against each Verilog variant: mismatches and swing failures
    (each a line naming the cell, corner, sample, output, volts and bit), worst levels."""
    st = stimulus(ci)
    vdd = corner.vddh
    lo_max, hi_min = 0.0, vdd
    problems = []
    for k, (t, compared) in enumerate(st.samples):
        for j, p in enumerate(ci.outputs):
            v = volts[p][k]
            bit = 1 if v > vdd / 2 else 0
            if bit:
                hi_min = min(hi_min, v)
                if v < vdd * (1 - SWING_TOL):
                    problems.append(f"{ci.full} {corner.opcond} t={t:g}ns ({st.labels[k]}) {p}={v:.4f} V: "
                                    f"not full swing (a 1 must be >= {vdd * (1 - SWING_TOL):.4f} V)")
            else:
                lo_max = max(lo_max, v)
                if v > vdd * SWING_TOL:
                    problems.append(f"{ci.full} {corner.opcond} t={t:g}ns ({st.labels[k]}) {p}={v:.4f} V: "
                                    f"not full swing (a 0 must be <= {vdd * SWING_TOL:.4f} V)")
            if not compared:
                continue
            for variant, per_cell in expect.items():
                row = per_cell[k] if k < len(per_cell) else []
                m = row[j] if j < len(row) else "?"
                if m != str(bit):
                    problems.append(f"{ci.full} {corner.opcond} t={t:g}ns ({st.labels[k]}) {p}: extracted "
                                    f"{bit} ({v:.4f} V), Verilog ({variant}) {m}")
    return {"cell": ci.name, "corner": corner.name, "samples": len(st.samples),
            "compared": sum(1 for _, c in st.samples if c), "outputs": ci.outputs,
            "vddh": vdd, "vddl": corner.vddl if ci.has_vddl else None,
            "high_min_v": round(hi_min, 4), "low_max_v": round(lo_max, 4), "problems": problems}


# ------------------------------------------------------ tap / fill (DC) --
def expected_nets(cell: C.Cell) -> list[set[str]]:
    if cell.kind == "welltap":
        return [{"VPWR", "VPB"}, {"VGND", "VNB"}]
    return [{"VPWR"}, {"VGND"}, {"VPB"}, {"VNB"}]


def dc_problems(full: str, currents: dict[str, float]) -> list[str]:
    """A supply source of a cell with no logic carrying more than DC_LEAK_A at DC."""
    return [f"{full}: source V{p} carries {i:.3g} A at DC (limit {DC_LEAK_A:g} A)"
            for p, i in sorted(currents.items()) if abs(i) > DC_LEAK_A]


DC_VOLTS = {"VPWR": 1.8, "VPB": 1.7, "VGND": 0.0, "VNB": 0.1}


def physical_dc(cell: C.Cell, gds: Path, out: Path) -> dict:
    """The stated DC test of a cell with no logic: Magic extraction (alder.lvs.extract, the LVS
    recipe), merged ports read from Magic's warnings, the nets checked against the
    cell's kind, then an ngspice operating point with every remaining port on its own source
    (DC_VOLTS; a merged net at its first member's value): no source may carry more than
    DC_LEAK_A."""
    work = out / "run" / "dc" / cell.name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if not gds.is_file():
        raise FuncsimError(f"{gds}: no GDS for {cell.full} (run make gds)")
    from .lvs import extract           # the LVS recipe, as `make lvs` runs it
    net = extract(gds, cell.full, work)
    log = (work / "extract.log").read_text(errors="replace")
    ports = subckt_ports(net, cell.full)
    groups = [{p} for p in ports]
    for a, b in re.findall(r'Ports "(\w+)" and "(\w+)" are electrically shorted', log):
        ga = next((g for g in groups if a in g), None)
        gb = next((g for g in groups if b in g), None)
        if ga is None:
            ga = {a}
            groups.append(ga)
        if gb is None:
            gb = {b}
            groups.append(gb)
        if ga is not gb:
            ga |= gb
            groups.remove(gb)
    problems = []
    want = expected_nets(cell)
    got = sorted(sorted(g) for g in groups)
    if got != sorted(sorted(g) for g in want):
        problems.append(f"{cell.full}: nets {got}, a {cell.kind} cell must have {sorted(sorted(g) for g in want)}")
    devices = [l for l in net.read_text().splitlines() if l[:1] in ("X", "M", "D", "Q", "R")]
    if devices:
        problems.append(f"{cell.full}: {len(devices)} device(s) in a cell with no logic: {devices[0]}")
    L = [f"* alder.funcsim DC: {cell.full}", f".include {net}"]
    conn = []
    for p in ports:
        L.append(f"V{p} n_{p} 0 {DC_VOLTS.get(p, 0.0):g}")
        conn.append(f"n_{p}")
    L += [f"Xdut {' '.join(conn)} {cell.full}", ".options gmin=1e-15", ".control", "op"]
    L += [f"print i(V{p})" for p in ports]
    L += ["echo FUNCSIM-DONE", ".endc", ".end", ""]
    spice.run("\n".join(L), work)
    text = (work / "ngspice.log").read_text(errors="replace")
    cur = {m.group(1).upper(): float(m.group(2)) for m in re.finditer(r"i\(v(\w+)\)\s*=\s*(\S+)", text, re.I)}
    if "FUNCSIM-DONE" not in text or len(cur) != len(ports):
        problems.append(f"{cell.full}: the DC operating point gave {len(cur)} of {len(ports)} currents; see {work}/ngspice.log")
    problems += dc_problems(cell.full, cur)
    worst = max((abs(v) for v in cur.values()), default=0.0)
    return {"cell": cell.name, "nets": got, "currents_a": cur, "worst_a": worst, "problems": problems}


# ------------------------------------------------------------------ main --
def check(cell_names: list[str] | None, verilog: Path, netlist_dir: Path, out: Path,
          jobs: int, cache_dir: Path, read_cache: bool = True) -> dict:
    cl = [C.load_cell(n) for n in cell_names] if cell_names else C.layout_cells()
    logic = [c for c in cl if not c.physical_only]
    infos = [cell_info(c) for c in logic]
    expect = {}
    for variant in VARIANTS:
        vals = verilog_values(infos, verilog, out / "run" / f"verilog_{variant}", variant == "power_pins")
        for ci in infos:
            expect.setdefault(ci.name, {})[variant] = vals[ci.name]
    jobs_list = [(ci, k) for ci in infos for k in corners_for(ci)]
    for ci in infos:
        if not (netlist_dir / f"{ci.full}.spice").is_file():
            raise FuncsimError(f"{netlist_dir / (ci.full + '.spice')}: no extracted netlist (run make pex)")

    def one(job):
        ci, k = job
        r = simulate(ci, k, netlist_dir / f"{ci.full}.spice", out, cache_dir, read_cache)
        j = judge(ci, k, r["values"], expect[ci.name])
        j["deck"] = r["deck"]
        j["seconds"] = r.get("seconds")
        j["volts"] = r["values"]
        return j

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        logic_res = list(ex.map(one, jobs_list))
    phys = [physical_dc(c, GDS_DIR / f"{c.full}.gds", out) for c in cl if c.physical_only]
    failed = sorted({r["cell"] for r in logic_res + phys if r["problems"]})
    return {"verilog": str(verilog), "netlist_dir": str(netlist_dir), "swing_tol": SWING_TOL,
            "logic": logic_res, "physical": phys, "failed": failed}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Extracted cells (ngspice) against their Verilog models.")
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--verilog", type=Path, default=VERILOG)
    ap.add_argument("--netlist-dir", type=Path, default=PEX_DIR)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("-j", type=int, default=0, help="ngspice workers (default: the cores this process may use)")
    ap.add_argument("--no-cache", action="store_true",
                    help="simulate every deck, reading no kept result (make test); results are still kept")
    ap.add_argument("--cache-dir", type=Path, help="where results are kept (default OUT/cache)")
    a = ap.parse_args(argv)
    out = a.out.resolve()
    cache = (a.cache_dir or out / "cache").resolve()
    try:
        res = check(a.cells, a.verilog.resolve(), a.netlist_dir.resolve(), out,
                    a.j or cores(), cache, read_cache=not a.no_cache)
    except (FuncsimError, C.CellError) as e:
        print(f"alder.funcsim: {e}", file=sys.stderr)
        return 2
    write_atomic(out / "results.json", json.dumps(res, indent=1))
    for r in res["logic"]:
        n = len(r["problems"])
        print(f"funcsim {r['cell']:12s} {r['corner']}: {r['compared']} samples x {len(r['outputs'])} outputs, "
              f"1s >= {r['high_min_v']:.4f} V, 0s <= {r['low_max_v']:.4f} V, {n} problem(s)")
    for r in res["physical"]:
        print(f"funcsim {r['cell']:12s} DC: nets {r['nets']}, worst source current {r['worst_a']:.3g} A, "
              f"{len(r['problems'])} problem(s)")
    for r in res["logic"] + res["physical"]:
        for p in r["problems"][:5]:
            print(f"  {p}")
    if res["failed"]:
        for c in res["failed"]:
            print(f"alder.funcsim: FAIL {C.PREFIX}{c}")
        return 1
    print(f"alder.funcsim: every cell agrees ({len(res['logic'])} cell-corner runs, {len(res['physical'])} DC tests)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
