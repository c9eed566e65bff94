"""Cell specifications for characterization: pins, function, supplies, netlist.

A CellSpec is generic: it can be built from cells/<name>/cell.toml plus the
schematic CDL, from an extracted netlist (--netlist-dir), or by hand for a kit
cell (validation).  Supplies: VPWR/VGND/VPB/VNB always, VDDL when the netlist
has such a port (dual-supply level converters).
"""
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS_DIR = ROOT / "cells"
PREFIX = "alder_sc__"
SITE_W, ROW_H = 0.48, 3.33          # tech/template.py SITE_WIDTH, ROW_HEIGHT


class SpecError(Exception):
    pass


# --------------------------------------------------------------------------
# Boolean functions (Liberty syntax subset: ! ' & * space | + ^ ( ) 0 1)
# --------------------------------------------------------------------------
_TOK = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()])")


def _tokens(expr: str) -> list[str]:
    pos, out = 0, []
    expr = expr.strip()
    while pos < len(expr):
        m = _TOK.match(expr, pos)
        if not m:
            raise SpecError(f"cannot parse function {expr!r} at {pos}")
        out.append(m.group(1))
        pos = m.end()
    return out


class BoolFunc:
    """Parsed Liberty boolean function, evaluable on a dict of pin values."""

    def __init__(self, expr: str):
        self.expr = expr
        self._t = _tokens(expr)
        self._i = 0
        self.tree = self._or()
        if self._i != len(self._t):
            raise SpecError(f"trailing tokens in function {expr!r}")

    def _peek(self):
        return self._t[self._i] if self._i < len(self._t) else None

    def _eat(self):
        t = self._t[self._i]
        self._i += 1
        return t

    def _or(self):
        n = self._xor()
        while self._peek() in ("|", "+"):
            self._eat()
            n = ("|", n, self._xor())
        return n

    def _xor(self):
        n = self._and()
        while self._peek() == "^":
            self._eat()
            n = ("^", n, self._and())
        return n

    def _and(self):
        n = self._unary()
        while True:
            p = self._peek()
            if p in ("&", "*"):
                self._eat()
                n = ("&", n, self._unary())
            elif p is not None and (p in ("!", "(", "0", "1") or re.match(r"[A-Za-z_]", p)):
                n = ("&", n, self._unary())      # juxtaposition = AND
            else:
                return n

    def _unary(self):
        if self._peek() == "!":
            self._eat()
            return ("!", self._unary())
        t = self._eat()
        if t == "(":
            n = self._or()
            if self._eat() != ")":
                raise SpecError(f"unbalanced parentheses in {self.expr!r}")
        elif t in ("0", "1"):
            n = ("c", int(t))
        else:
            n = ("v", t)
        while self._peek() == "'":
            self._eat()
            n = ("!", n)
        return n

    def vars(self) -> list[str]:
        out: list[str] = []

        def walk(n):
            if n[0] == "v":
                if n[1] not in out:
                    out.append(n[1])
            elif n[0] != "c":
                for c in n[1:]:
                    walk(c)
        walk(self.tree)
        return out

    def __call__(self, env: dict[str, int]) -> int:
        def ev(n):
            op = n[0]
            if op == "c":
                return n[1]
            if op == "v":
                return int(env[n[1]])
            if op == "!":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return a & b if op == "&" else a | b if op == "|" else a ^ b
        return ev(self.tree)


# --------------------------------------------------------------------------
# Netlist helpers
# --------------------------------------------------------------------------
_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(s: str) -> float:
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", s.strip().lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * _UNIT.get(m.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    kind: str          # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float           # um (model units)
    l: float
    model: str


def read_subckt(path: Path, subckt: str) -> tuple[list[str], list[Device], str]:
    """Ports, MOS devices and the raw text of `subckt` in a SPICE/CDL file."""
    text = Path(path).read_text()
    lines, cur = [], None
    for raw in text.splitlines():             # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devs, body, inside = None, [], [], False
    for ln in lines:
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1] == subckt:
            ports = [p for p in f[2:] if "=" not in p]
            inside = True
            body.append(ln)
            continue
        if inside:
            body.append(ln)
            if f[0].lower() == ".ends":
                break
            if f[0][0] in "xXmM" and len(f) >= 6:
                model = f[5]
                kind = "n" if "nfet" in model else "p" if "pfet" in model else None
                if kind is None:
                    continue
                params = dict(p.split("=", 1) for p in f[6:] if "=" in p)
                mult = 1.0
                for key in ("mult", "m"):
                    if key in params:
                        mult *= spice_number(params[key])
                w = spice_number(params.get("w", "0")) * mult
                l = spice_number(params.get("l", "0"))
                devs.append(Device(f[0], kind, f[1], f[2], f[3], f[4], w, l, model))
    if ports is None:
        raise SpecError(f"subckt {subckt} not found in {path}")
    return ports, devs, "\n".join(body) + "\n"


def _resistor_nets(text: str) -> dict[str, set[str]]:
    """{node: the set of nodes joined to it through R elements} of a subckt body (union-find;
    a node without a resistor is absent)."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "rR":
            parent[find(f[1])] = find(f[2])
    groups: dict[str, set[str]] = {}
    for a in list(parent):
        groups.setdefault(find(a), set()).add(a)
    return {a: groups[find(a)] for a in parent}


# --------------------------------------------------------------------------
# Specs
# --------------------------------------------------------------------------
@dataclass
class PinSpec:
    name: str
    direction: str                  # input | output
    function: str | None = None
    related_power: str = "VPWR"
    related_ground: str = "VGND"
    clock: bool = False
    level_shifter_data: bool = False
    signal_type: str | None = None  # test_scan_in / test_scan_enable / ...


@dataclass
class SeqSpec:
    """Flip-flop description (ff group)."""
    clock: str                      # e.g. CLK (rising edge)
    next_state: str                 # e.g. D, or (D&!SCE)|(SCD&SCE)
    iq: str = "IQ"
    iqn: str = "IQ_N"
    data_pins: tuple[str, ...] = ("D",)
    scan_in: str | None = None
    scan_enable: str | None = None


@dataclass
class CellSpec:
    name: str                       # Liberty cell name
    subckt: str
    netlist: Path
    kind: str                       # comb | tie | welltap | spacer | levelshifter | seq
    area: float
    pins: list[PinSpec] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    seq: SeqSpec | None = None
    level_shifter_type: str | None = None   # LH / HL / HL_LH
    footprint: str | None = None
    dont_touch: bool = False
    dont_use: bool = False
    netlist_text: str = ""

    # -- derived -----------------------------------------------------------
    @property
    def supplies(self) -> list[str]:
        return [p for p in ("VPWR", "VDDL", "VGND", "VPB", "VNB") if p in self.ports]

    @property
    def dual_supply(self) -> bool:
        return "VDDL" in self.ports

    @property
    def inputs(self) -> list[PinSpec]:
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[PinSpec]:
        return [p for p in self.pins if p.direction == "output"]

    def pin(self, name: str) -> PinSpec:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(name)

    def gate_width(self, net: str) -> float:
        """Total gate width*length area proxy: sum of W of gates on `net` (um)."""
        return sum(d.w for d in self.devices if d.g == net)

    def gate_area(self, net: str) -> float:
        return sum(d.w * d.l for d in self.devices if d.g == net)

    def drive_width(self, net: str) -> float:
        """Drive width of output `net` (um), the weaker side: the pfet width on it, or 1.5x its
        nfet width where that is smaller; it sets the load axis and max_capacitance.  Device
        terminals are matched through the netlist's resistors: Magic's R+C extraction names
        them like `Y.t1` (a node of net Y behind the wiring resistance), not `Y`."""
        nodes = self.net_nodes(net)
        wp = sum(d.w for d in self.devices if d.kind == "p" and (d.d in nodes or d.s in nodes))
        wn = sum(d.w for d in self.devices if d.kind == "n" and (d.d in nodes or d.s in nodes))
        return max(min(wp, 1.5 * wn), 0.2)

    def net_nodes(self, net: str) -> set[str]:
        """Every node of `net`: the net itself and the nodes joined to it by resistors of the
        netlist (extraction splits a net into nodes behind its wiring resistance)."""
        return _resistor_nets(self.netlist_text).get(net, {net})

    def states(self) -> list[dict[str, int]]:
        names = [p.name for p in self.inputs]
        return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def _pin_from_toml(d: dict, dual: bool) -> PinSpec:
    rp = d.get("related_power_pin", d.get("supply", "VPWR"))
    return PinSpec(name=d["name"], direction=d["direction"], function=d.get("function"),
                   related_power=rp, related_ground=d.get("related_ground_pin", "VGND"),
                   clock=bool(d.get("clock", False)),
                   level_shifter_data=bool(d.get("level_shifter_data_pin", dual and rp == "VDDL")),
                   signal_type=d.get("signal_type"))


def load_cell(name: str, netlist_dir: Path | None = None) -> CellSpec:
    """CellSpec for alder_sc cell `name` (e.g. inv_1).

    Netlist: netlist_dir/alder_sc__<name>.spice when netlist_dir is given
    (extracted, same port names), else cells/<name>/alder_sc__<name>.cdl.
    """
    folder = CELLS_DIR / name
    toml_path = folder / "cell.toml"
    if not toml_path.exists():
        raise SpecError(f"no cell description {toml_path}")
    d = tomllib.loads(toml_path.read_text())
    full = PREFIX + name
    if netlist_dir is not None:
        netlist = Path(netlist_dir).resolve() / f"{full}.spice"
    else:
        netlist = folder / f"{full}.cdl"
    if not netlist.exists():
        raise SpecError(f"netlist {netlist} missing for cell {name}")
    ports, devs, text = read_subckt(netlist, full)
    dual = "VDDL" in ports
    pins = [_pin_from_toml(p, dual) for p in d.get("pins", [])]
    kind = d.get("kind", "comb")
    seq = None
    if "ff" in d:
        ff = d["ff"]
        seq = SeqSpec(clock=ff["clocked_on"], next_state=ff["next_state"],
                      data_pins=tuple(ff.get("data_pins", ["D"])),
                      scan_in=ff.get("scan_in"), scan_enable=ff.get("scan_enable"))
    ls = d.get("level_shifter_type") or ("LH" if dual else None)
    area = round(d.get("sites", 1) * SITE_W * ROW_H, 4)
    spec = CellSpec(name=full, subckt=full, netlist=netlist, kind=kind, area=area, pins=pins,
                    ports=ports, devices=devs, seq=seq, level_shifter_type=ls,
                    footprint=d.get("footprint"), netlist_text=text,
                    dont_touch=kind in ("welltap", "spacer"),
                    # a cell with a VDDL pin (level converter, level-converting flop) belongs
                    # only where the power intent puts it: synthesis and resizing must not pick
                    # it for ordinary logic (Yosys/ABC mapped 501 gates onto lsnand2_1 without)
                    dont_use=kind in ("welltap", "spacer") or dual)
    for p in spec.pins:
        if p.name not in ports:
            raise SpecError(f"{full}: pin {p.name} not a port of {netlist}")
    return spec


def q_outputs(cell: CellSpec) -> list[tuple[str, int]]:
    """[(output, 1 if it follows the flip-flop's state IQ, 0 if its complement)] of a flip-flop."""
    s = cell.seq
    out = []
    for o in cell.outputs:
        f = (o.function or "").replace(" ", "")
        if f in (s.iq, f"({s.iq})"):
            out.append((o.name, 1))
        elif f in (f"!{s.iq}", s.iqn, f"({s.iqn})", f"!({s.iq})"):
            out.append((o.name, 0))
    if not out:
        raise SpecError(f"{cell.name}: no output follows {s.iq}")
    return out


def functional_next_state(s: SeqSpec) -> str | None:
    """next_state with the scan mux in functional mode (scan_enable = 0), as an
    expression over the data pins; None if it cannot be derived and verified."""
    se, si = s.scan_enable, s.scan_in
    e = s.next_state.replace(" ", "")
    m = re.fullmatch(rf"\((.*)&!{re.escape(se)}\)\|\({re.escape(si)}&{re.escape(se)}\)", e)
    if not m:
        return None
    x = m.group(1)
    while x.startswith("(") and x.endswith(")"):
        try:
            BoolFunc(x[1:-1])
        except (SpecError, IndexError):
            break
        x = x[1:-1]
    f, g = BoolFunc(s.next_state), BoolFunc(x)
    vs = sorted(set(f.vars()) | set(g.vars()))
    for bits in itertools.product((0, 1), repeat=len(vs)):
        v = dict(zip(vs, bits))
        if f({**v, se: 0}) != g(v):
            return None
    return x
