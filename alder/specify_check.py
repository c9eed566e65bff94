"""Every Verilog model's specify block held to the cell's Liberty timing arcs (issue 46).

    python -m alder.specify_check [--root DIR]

A gate-level simulation gets its delays and its timing-check limits by annotating an SDF written
from the Liberty (OpenSTA write_sdf) onto the specify entries of verilog/alder_sc.v: an arc the
Liberty has and the model lacks is never checked, an entry the Liberty lacks is never annotated.
So both sides are reduced to one set of timing relations and compared, in each committed
lib/*.lib against each variant of the model (the functional one and the one with
USE_POWER_PINS defined, each preprocessed by Icarus, `iverilog -E`):

    Liberty timing group (pin P, related_pin R)        specify entry
    combinational[_rise|_fall]                          path (R => P) or (R *> P), no edge
    rising_edge / falling_edge                          path (posedge R => (P ...)) / negedge R
    setup_rising / setup_falling                        $setuphold or $setup, reference posedge R /
                                                        negedge R, data posedge P for the group's
                                                        rise_constraint, negedge P for its
                                                        fall_constraint (an unedged P is both)
    hold_rising / hold_falling                          $setuphold or $hold, the same way
    recovery_* / removal_*                              $recrem, $recovery / $removal, the same way
    min_pulse_width on P                                $width(posedge P) for its rise_constraint
                                                        (the high pulse), $width(negedge P) for its
                                                        fall_constraint (the low pulse)
    minimum_period on P                                 $period(posedge|negedge P)

Every timing group of every cell a lib file holds must have its entry in both variants, and every
entry of a module must have its timing group in every lib file that holds the cell (a module no
lib file holds may have none). Also held:
- a path's polarity (+=> or -=>) against the group's timing_sense;
- a condition (`&&&` on a timing check, `if` on a path): it must hold wherever the Liberty says
  the checked pin matters, i.e. wherever the cell's ff next_state (a data check) or the output's
  function (a combinational path) depends on that pin, with every condition read through the
  module's `wire` assignments down to its input pins; a condition elsewhere (a $width, a clock
  path) has no Liberty meaning and is a finding;
- every pin a specify entry names is a port of its module; every cell of a lib file has a module.

Liberty files are read by alder/libread.py and Liberty functions by alder/libcheck/logic.py;
nothing is imported from the writer (alder/views.py). Exit 0 when both sides agree; 1 with one
line per disagreement (cell, variant, what is missing or extra, the files); 2 with one line naming
a file that cannot be read or parsed.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .libcheck.logic import Expr, ExprError, assignments
from .libread import Group, InputError, read_liberty
from .tools import ToolError, require

ROOT = Path(__file__).resolve().parent.parent
VERILOG = Path("verilog") / "alder_sc.v"
VARIANTS = (("functional", []), ("USE_POWER_PINS", ["-DUSE_POWER_PINS"]))
EDGES = ("posedge", "negedge")


# ---- one timing relation, the unit both sides are reduced to -----------------------------------
@dataclass(frozen=True, order=True)
class Key:
    kind: str       # path | setup | hold | recovery | removal | width | period
    ref: str        # a path's source, a check's reference pin, the pin of a width or period
    ref_edge: str   # posedge | negedge | "" (a path from any change of its source)
    pin: str        # a path's destination, a check's data pin; "" for width and period
    edge: str       # a check's data edge; "" for paths, width and period

    def spec(self) -> str:
        """How the relation reads in a specify block."""
        r = f"{self.ref_edge} {self.ref}".strip()
        if self.kind == "path":
            return f"path ({r} => {self.pin})"
        if self.kind in ("width", "period"):
            return f"${self.kind}({r})"
        alt = {"setup": "$setuphold or $setup", "hold": "$setuphold or $hold",
               "recovery": "$recrem or $recovery", "removal": "$recrem or $removal"}[self.kind]
        return f"{alt} ({r}, {self.edge} {self.pin})"

    def lib(self) -> str:
        """How the relation reads in a Liberty timing group."""
        if self.kind == "path":
            t = {"": "combinational", "posedge": "rising_edge", "negedge": "falling_edge"}[self.ref_edge]
            return f"pin {self.pin} {t} related_pin {self.ref}"
        table = {"posedge": "rise_constraint", "negedge": "fall_constraint"}
        if self.kind in ("width", "period"):
            t = "min_pulse_width" if self.kind == "width" else "minimum_period"
            return f"pin {self.ref} {t} {table[self.ref_edge]}"
        side = "rising" if self.ref_edge == "posedge" else "falling"
        return f"pin {self.pin} {self.kind}_{side} related_pin {self.ref} {table[self.edge]}"


# ---- the Liberty side ---------------------------------------------------------------------------
@dataclass
class LibCell:
    groups: int                      # timing groups
    keys: dict[Key, str]             # relation -> timing_sense ("" unless a combinational path)
    functions: dict[str, str]        # output pin -> function
    next_state: str | None           # the ff's next_state
    state: str | None                # the ff's state variable (ff ("IQ", ...))
    errors: list[str]


def lib_cell(cell: Group, path: str) -> LibCell:
    keys: dict[Key, str] = {}
    errors: list[str] = []
    n = 0
    funcs = {p.name: p.attr("function") for p in cell.sub("pin") if p.attr("function")}
    ff = cell.sub("ff")
    for p in cell.sub("pin"):
        for t in p.sub("timing"):
            n += 1
            tt = t.attr("timing_type") or "combinational"
            related = (t.attr("related_pin") or "").split()
            if not related and tt not in ("min_pulse_width", "minimum_period"):
                errors.append(f"{path}: {cell.name} pin {p.name} {tt}: no related_pin")
                continue
            tables = {g.kind for g in t.groups}
            data = [e for e, tb in zip(EDGES, ("rise_constraint", "fall_constraint")) if tb in tables]
            m = re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)", tt)
            if tt in ("combinational", "combinational_rise", "combinational_fall", "rising_edge",
                      "falling_edge"):
                edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(tt, "")
                for r in related:
                    keys[Key("path", r, edge, p.name, "")] = (t.attr("timing_sense") or "") if not edge else ""
            elif m or tt in ("min_pulse_width", "minimum_period"):
                if not data:
                    errors.append(f"{path}: {cell.name} pin {p.name} {tt}: neither rise_constraint "
                                  f"nor fall_constraint")
                if m:
                    ref_edge = "posedge" if m.group(2) == "rising" else "negedge"
                    for r in related:
                        for e in data:
                            keys[Key(m.group(1), r, ref_edge, p.name, e)] = ""
                else:
                    kind = "width" if tt == "min_pulse_width" else "period"
                    for e in data:
                        keys[Key(kind, p.name, e, "", "")] = ""
            else:
                errors.append(f"{path}: {cell.name} pin {p.name}: timing_type {tt} has no specify form "
                              f"this check knows")
    return LibCell(n, keys, funcs, ff[0].attr("next_state") if ff else None,
                   ff[0].name if ff else None, errors)


# ---- the Verilog side ---------------------------------------------------------------------------
@dataclass
class Entry:
    line: int
    text: str                        # the item as written, blanks squeezed
    keys: list[Key]
    polarity: str = ""               # + or - of a path (+=>, -=>)
    cond: str = ""                   # the condition, as written ("" when none)
    cond_on: str = ""                # the pin the condition must cover (a data pin, a path's source)


@dataclass
class Module:
    name: str
    line: int
    ports: set[str]
    inputs: set[str]
    wires: dict[str, str]
    entries: list[Entry]
    errors: list[str]


_COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_CHECKS = {"$setuphold": ("ref", "data", ("setup", "hold")), "$recrem": ("ref", "data", ("recovery", "removal")),
           "$setup": ("data", "ref", ("setup",)), "$hold": ("ref", "data", ("hold",)),
           "$recovery": ("ref", "data", ("recovery",)), "$removal": ("ref", "data", ("removal",)),
           "$width": ("ref", None, ("width",)), "$period": ("ref", None, ("period",))}


def preprocess(path: Path, defines: list[str], rel: str) -> str:
    """The model file as Icarus' preprocessor gives it for these defines."""
    require("iverilog", by="the Verilog preprocessing of alder.specify_check")
    with tempfile.TemporaryDirectory(prefix="specify_check.") as d:
        out = Path(d) / "pp.v"
        p = subprocess.run(["iverilog", "-E", *defines, "-o", str(out), str(path)],
                           capture_output=True, text=True)
        if p.returncode != 0 or not out.is_file():
            first = (p.stderr.strip().splitlines() or ["iverilog -E failed"])[0]
            raise InputError(f"{rel}: cannot preprocess: {first}")
        return out.read_text()


def _blank(m: re.Match) -> str:
    return re.sub(r"[^\n]", " ", m.group())


def _split(text: str, sep: str) -> list[str]:
    """text split at each sep outside parentheses."""
    out, depth, cur = [], 0, []
    for ch in text:
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        if ch == sep and depth == 0:
            out.append("".join(cur))
            cur = []
        else:
            cur.append(ch)
    out.append("".join(cur))
    return out


def _event(text: str) -> tuple[str, str, str]:
    """(edge, pin, condition) of a timing check event: [posedge|negedge] pin [&&& condition]."""
    m = re.fullmatch(r"\s*(?:(posedge|negedge)\s+)?([A-Za-z_]\w*)\s*(?:&&&\s*(.+?))?\s*", text, re.S)
    if not m:
        raise ValueError(f"cannot read the event '{' '.join(text.split())}'")
    return m.group(1) or "", m.group(2), (m.group(3) or "").strip()


def _check(name: str, args: list[str]) -> tuple[list[Key], str, str]:
    """Keys, condition and the pin it must cover, of one system timing check."""
    first, second, kinds = _CHECKS[name]
    if second is None:
        edge, pin, cond = _event(args[0])
        if not edge:
            raise ValueError(f"{name} of {pin} without an edge")
        return [Key(kinds[0], pin, edge, "", "")], cond, pin
    if len(args) < 3:
        raise ValueError(f"{name} with {len(args)} arguments")
    ev = {first: _event(args[0]), second: _event(args[1])}
    (redge, ref, rcond), (dedge, data, dcond) = ev["ref"], ev["data"]
    conds = [c for c in (rcond, dcond) if c]
    cond = " && ".join(f"({c})" for c in conds) if len(conds) > 1 else (conds[0] if conds else "")
    keys = [Key(k, ref, re_, data, de) for k in kinds for re_ in ([redge] if redge else EDGES)
            for de in ([dedge] if dedge else EDGES)]
    return keys, cond, data


def _path(text: str) -> tuple[list[Key], str, str, str]:
    """Keys, polarity, condition and the source pin, of one module path declaration."""
    cond = ""
    m = re.match(r"\s*if\s*\(", text)
    if m:
        depth, i = 1, m.end()
        while i < len(text) and depth:
            depth += {"(": 1, ")": -1}.get(text[i], 0)
            i += 1
        cond, text = text[m.end():i - 1].strip(), text[i:]
    text = re.sub(r"^\s*ifnone\b", "", text)
    m = re.fullmatch(r"\s*\((.*)\)\s*=\s*.+", text, re.S)
    if not m:
        raise ValueError("not a path declaration")
    inner = m.group(1)
    op = re.search(r"([+-]?)\s*([=*])>", inner)
    if not op:
        raise ValueError("a path without => or *>")
    left, right = inner[:op.start()], inner[op.end():].strip()
    lm = re.fullmatch(r"\s*(?:(posedge|negedge)\s+)?(.+?)\s*", left, re.S)
    edge, srcs = lm.group(1) or "", [s.strip() for s in lm.group(2).split(",")]
    if right.startswith("(") and right.endswith(")"):
        right = re.split(r"[+-]?:", right[1:-1], maxsplit=1)[0]
    dsts = [d.strip() for d in right.split(",")]
    if not all(re.fullmatch(r"[A-Za-z_]\w*", s) for s in srcs + dsts):
        raise ValueError("a path terminal that is not a plain name")
    if op.group(2) == "=":
        if len(srcs) != len(dsts):
            raise ValueError("a parallel path (=>) with unequal source and destination lists")
        pairs = list(zip(srcs, dsts))
    else:
        pairs = [(s, d) for s in srcs for d in dsts]
    src = srcs[0] if len(srcs) == 1 else ""
    return [Key("path", s, edge, d, "") for s, d in pairs], op.group(1), cond, src


def modules(text: str) -> dict[str, Module]:
    """Every module of preprocessed Verilog: ports, inputs, wire assignments, specify entries."""
    text = _COMMENT.sub(_blank, text)
    out: dict[str, Module] = {}
    for m in re.finditer(r"\bmodule\s+([A-Za-z_]\w*)(.*?)\bendmodule\b", text, re.S):
        body, base = m.group(2), m.start(2)
        line0 = text.count("\n", 0, m.start()) + 1
        mod = Module(m.group(1), line0, set(), set(), {}, [], [])
        for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            names = [x.strip().split()[-1] for x in d.group(2).split(",") if x.strip()]
            mod.ports.update(names)
            if d.group(1) == "input":
                mod.inputs.update(names)
        for w in re.finditer(r"\bwire\s+([A-Za-z_]\w*)\s*=\s*([^;]*);", body):
            mod.wires[w.group(1)] = w.group(2).strip()
        for s in re.finditer(r"\bspecify\b(.*?)\bendspecify\b", body, re.S):
            pos = base + s.start(1)
            for item in _split(s.group(1), ";"):
                line = text.count("\n", 0, pos + len(item) - len(item.lstrip())) + 1
                pos += len(item) + 1
                words = " ".join(item.split())
                if not words or re.match(r"(specparam|pulsestyle_|showcancelled|noshowcancelled)\b", words):
                    continue
                try:
                    if words.startswith("$"):
                        name = words.split("(", 1)[0].strip()
                        am = re.fullmatch(r"\$\w+\s*\((.*)\)", words, re.S)
                        if name not in _CHECKS or not am:
                            raise ValueError(f"{name}: a timing check no Liberty timing group maps to")
                        keys, cond, on = _check(name, _split(am.group(1), ","))
                        pol = ""
                    else:
                        keys, pol, cond, on = _path(words)
                except ValueError as e:
                    mod.errors.append(f"{line}: '{words}': {e}")
                    continue
                mod.entries.append(Entry(line, words, keys, pol, cond, on))
        out[mod.name] = mod
    return out


# ---- conditions ---------------------------------------------------------------------------------
def _resolve(cond: str, mod: Module) -> str:
    """A condition read through the module's wire assignments down to its inputs, in Liberty
    function syntax (! & | ^, 0 and 1)."""
    for _ in range(32):
        new = re.sub(r"[A-Za-z_]\w*(?:'[bB][01])?",
                     lambda m: f"({mod.wires[m.group()]})" if m.group() in mod.wires else m.group(), cond)
        if new == cond:
            break
        cond = new
    else:
        raise ValueError("wire assignments that do not end")
    e = re.sub(r"1'[bB]([01])", r"\1", cond).replace("&&", "&").replace("||", "|").replace("~", "!")
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]*", e) or "!=" in e:
        raise ValueError("an operator this check cannot read")
    return e


def uncovered(cond: str, pin: str, function: str, state: str | None, mod: Module) -> str | None:
    """None when the condition holds at every input state where `function` depends on `pin`;
    else one such state, as text."""
    try:
        c = Expr(_resolve(cond, mod))
        f = Expr(function)
    except (ValueError, ExprError) as e:
        return f"unreadable ({e})"
    stray = [v for v in c.vars() if v not in mod.inputs]
    if stray:
        return f"it reads {', '.join(stray)}, not an input of the module"
    names = sorted(set(c.vars()) | set(f.vars()) - {pin})
    for env in assignments(names):
        if f({**env, pin: 0}) != f({**env, pin: 1}) and not (c({**env, pin: 0}) and c({**env, pin: 1})):
            return "off at " + " ".join(f"{k}={env[k]}" for k in names if k != state) + \
                (f" ({state}={env[state]})" if state in env else "") + f", where {pin} sets the result"
    return None


# ---- the SDF route: what OpenSTA writes from each Liberty must land on the model ----------------
# A second route to the same question, through the tool a user annotates with: one instance of every
# cell of a lib file, `write_sdf` by OpenSTA, and each SDF entry matched to the specify entries it
# annotates (IEEE 1364 annotation: a port without an edge matches every edge; SETUPHOLD lands on a
# $setuphold or on a $setup and a $hold). An SDF entry with no target, or a specify relation no
# entry reaches, is a finding. It does not see what SDF cannot say (IOPATH CLK Q carries no edge).
_SDF_TOKEN = re.compile(r'\s+|//[^\n]*|"(?:[^"\\]|\\.)*"|[()]|[^\s()"]+')
_SDF_CHECKS = {"SETUP": ("setup",), "HOLD": ("hold",), "SETUPHOLD": ("setup", "hold"),
               "RECOVERY": ("recovery",), "REMOVAL": ("removal",), "RECREM": ("recovery", "removal")}


def _sexpr(text: str, rel: str) -> list:
    stack: list[list] = [[]]
    for m in _SDF_TOKEN.finditer(text):
        t = m.group()
        if t.isspace() or t.startswith("//"):
            continue
        if t == "(":
            stack.append([])
        elif t == ")":
            if len(stack) < 2:
                raise InputError(f"{rel}: SDF syntax: an unopened ')'")
            top = stack.pop()
            stack[-1].append(top)
        else:
            stack[-1].append(t.strip('"'))
    if len(stack) != 1:
        raise InputError(f"{rel}: SDF syntax: unclosed '('")
    return stack[0]


def _port(x) -> tuple[str, str]:
    """(edge, pin) of an SDF port spec: CLK, or (posedge CLK)."""
    if isinstance(x, list):
        return x[0].lower(), x[1]
    return "", x


def sdf_entries(text: str, rel: str) -> dict[str, list[tuple[str, list, str]]]:
    """{celltype: [(kind, ports, as written)]} of every IOPATH and timing check in an SDF file."""
    out: dict[str, list] = defaultdict(list)
    top = _sexpr(text, rel)
    if not top or not isinstance(top[0], list) or top[0][:1] != ["DELAYFILE"]:
        raise InputError(f"{rel}: not an SDF DELAYFILE")

    def walk(node, cell):
        if not isinstance(node, list) or not node:
            return
        head = node[0]
        if head == "COND":
            walk(node[-1], cell)
        elif head == "IOPATH":
            out[cell].append(("IOPATH", [_port(node[1]), _port(node[2])], f"(IOPATH {_show(node[1])} {_show(node[2])})"))
        elif head in _SDF_CHECKS or head in ("WIDTH", "PERIOD"):
            n = 1 if head in ("WIDTH", "PERIOD") else 2
            ports = [_port(x) for x in node[1:1 + n]]
            out[cell].append((head, ports, f"({head} " + " ".join(_show(x) for x in node[1:1 + n]) + ")"))
        else:
            for x in node[1:]:
                walk(x, cell)

    for c in top[0][1:]:
        if isinstance(c, list) and c[:1] == ["CELL"]:
            ct = next((x[1] for x in c if isinstance(x, list) and x[:1] == ["CELLTYPE"]), None)
            for x in c:
                walk(x, ct)
    return out


def _show(x) -> str:
    return f"({' '.join(x)})" if isinstance(x, list) else x


def _lands(kind: str, ports: list[tuple[str, str]], k: Key) -> bool:
    """Whether an SDF entry annotates the specify relation k."""
    def same(edge, want):
        return not edge or not want or edge == want
    if kind == "IOPATH":
        (e, i), (_, o) = ports
        return k.kind == "path" and k.ref == i and k.pin == o and same(e, k.ref_edge)
    if kind in ("WIDTH", "PERIOD"):
        (e, p), = ports
        return k.kind == kind.lower() and k.ref == p and same(e, k.ref_edge)
    (de, d), (re_, r) = ports
    return k.kind in _SDF_CHECKS[kind] and k.pin == d and k.ref == r and same(de, k.edge) and same(re_, k.ref_edge)


def write_sdf(lib_path: Path, lib: Group, work: Path, rel: str) -> str:
    """The SDF OpenSTA writes for one instance of every cell of the lib file."""
    require("sta", by="the SDF route of alder.specify_check")
    ports, inst = [], []
    for c in lib.sub("cell"):
        conns = []
        for p in c.sub("pin"):
            n = f"{c.name}__{p.name}"
            ports.append((p.attr("direction") or "input", n))
            conns.append(f".{p.name}({n})")
        inst.append(f"  {c.name} u_{c.name} ({', '.join(conns)});")
    (work / "top.v").write_text("module top (" + ", ".join(n for _, n in ports) + ");\n"
                                + "".join(f"  {d} {n};\n" for d, n in ports) + "\n".join(inst) + "\nendmodule\n")
    (work / "sdf.tcl").write_text(f"read_liberty {{{lib_path.resolve()}}}\nread_verilog top.v\nlink_design top\n"
                                  "write_sdf -no_timestamp -no_version top.sdf\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sdf.tcl"], cwd=work, capture_output=True, text=True)
    sdf = work / "top.sdf"
    if p.returncode != 0 or not sdf.is_file():
        first = ([l for l in (p.stdout + p.stderr).splitlines() if "Error" in l] or ["sta failed"])[0]
        raise InputError(f"{rel}: OpenSTA write_sdf failed: {first}")
    return sdf.read_text()


# ---- the comparison -----------------------------------------------------------------------------
class Check:
    def __init__(self, root: Path, sdf: bool = True):
        self.root = root
        self.sdf = sdf
        self.bad: list[str] = []
        self.groups = 0
        self.entries: dict[str, int] = {}
        self.sdf_entries = 0

    def libs(self) -> dict[str, Group]:
        files = sorted((self.root / "lib").glob("*.lib"))
        if not files:
            raise InputError(f"{self.root / 'lib'}: no Liberty file")
        return {f"lib/{f.name}": read_liberty(f) for f in files}

    def run(self) -> None:
        vpath = self.root / VERILOG
        if not vpath.is_file():
            raise InputError(f"{VERILOG}: missing")
        libs = self.libs()
        cells: dict[str, dict[str, LibCell]] = defaultdict(dict)      # cell -> file -> LibCell
        for f, lib in libs.items():
            for c in lib.sub("cell"):
                lc = lib_cell(c, f)
                cells[c.name][f] = lc
                self.groups += lc.groups
                self.bad += lc.errors
        variants = {}
        for variant, defines in VARIANTS:
            mods = variants[variant] = modules(preprocess(vpath, defines, str(VERILOG)))
            if not mods:
                raise InputError(f"{VERILOG}: no module ({variant})")
            self.entries[variant] = sum(len(m.entries) for m in mods.values())
            for name in sorted(set(mods) | set(cells)):
                self.compare(name, variant, mods.get(name), cells.get(name, {}), len(libs))
        if self.sdf:
            self.sdf_route(libs, variants)

    def sdf_route(self, libs: dict[str, Group], variants: dict[str, dict[str, Module]]) -> None:
        """Each lib file's SDF (OpenSTA) against the model: every entry lands, every relation is reached."""
        found: dict[tuple[str, str, str], list[str]] = defaultdict(list)
        for f, lib in libs.items():
            with tempfile.TemporaryDirectory(prefix="specify_check.") as d:
                per_cell = sdf_entries(write_sdf(self.root / f, lib, Path(d), f), f"SDF of {f}")
            self.sdf_entries += sum(len(v) for v in per_cell.values())
            for variant, mods in variants.items():
                for cell, ents in per_cell.items():
                    mod = mods.get(cell)
                    if mod is None:
                        continue                    # named by the Liberty route
                    keys = [(e, k) for e in mod.entries for k in e.keys]
                    for kind, ports, text in ents:
                        for sub in _SDF_CHECKS.get(kind, (kind,)):
                            if not any(_lands(kind, ports, k) and (k.kind == sub or sub == kind)
                                       for _, k in keys):
                                what = f" ({sub})" if len(_SDF_CHECKS.get(kind, ())) > 1 else ""
                                found[(cell, variant, f"the SDF's {text}{what} annotates no specify entry")].append(f)
                    for e, k in keys:
                        if not any(_lands(kind, ports, k) for kind, ports, _ in ents):
                            found[(cell, variant, f"{VERILOG}:{e.line}: '{e.text}': its {k.spec()} gets nothing "
                                                  f"from the SDF")].append(f)
        n = len(libs)
        order = [v for v, _ in VARIANTS]
        for (cell, variant, msg), fs in sorted(found.items(), key=lambda x: (x[0][0], order.index(x[0][1]), x[0][2])):
            which = f"every lib file ({n})" if len(fs) == n else ", ".join(fs)
            self.bad.append(f"{cell} [{variant}]: OpenSTA write_sdf of {which}: {msg}")

    def compare(self, name: str, variant: str, mod: Module | None, files: dict[str, LibCell],
                nfiles: int) -> None:
        where = f"{name} [{variant}]"
        if mod is None:
            self.bad.append(f"{where}: {VERILOG} has no module for it ({', '.join(files)} hold it)")
            return
        v = f"{VERILOG}:"
        self.bad += [f"{where}: {v}{e}" for e in mod.errors]
        have: dict[Key, list[Entry]] = defaultdict(list)
        for e in mod.entries:
            for k in e.keys:
                have[k].append(e)
            named = {k.ref for k in e.keys} | {k.pin for k in e.keys if k.pin}
            for p in sorted(named - mod.ports):
                self.bad.append(f"{where}: {v}{e.line}: '{e.text}': {p} is not a port of the module")

        def which(fs: list[str]) -> str:
            return f"every lib file ({nfiles})" if len(fs) == nfiles else ", ".join(fs)

        if not files:
            for e in mod.entries:
                self.bad.append(f"{where}: {v}{e.line}: '{e.text}': no lib file holds the cell")
            return
        missing: dict[Key, list[str]] = defaultdict(list)
        extra: dict[tuple[Entry, Key], list[str]] = defaultdict(list)
        sense: dict[tuple[Entry, str], list[str]] = defaultdict(list)
        for f, lc in files.items():
            for k in lc.keys:
                if k not in have:
                    missing[k].append(f)
            for e in mod.entries:
                for k in e.keys:
                    if k not in lc.keys:
                        extra[(id(e), k)].append(f)
                    elif e.polarity and lc.keys[k]:
                        want = {"+": "positive_unate", "-": "negative_unate"}[e.polarity]
                        if lc.keys[k] != want:
                            sense[(id(e), lc.keys[k])].append(f)
        byid = {id(e): e for e in mod.entries}
        for k, fs in sorted(missing.items()):
            self.bad.append(f"{where}: Liberty {k.lib()} ({which(fs)}) has no specify entry: wants {k.spec()}")
        for (i, k), fs in sorted(extra.items(), key=lambda x: (byid[x[0][0]].line, x[0][1])):
            e = byid[i]
            self.bad.append(f"{where}: {v}{e.line}: '{e.text}': its {k.spec()} has no Liberty "
                            f"{k.lib()} ({which(fs)})")
        for (i, s), fs in sense.items():
            e = byid[i]
            self.bad.append(f"{where}: {v}{e.line}: '{e.text}': polarity {e.polarity} against timing_sense "
                            f"{s} ({which(fs)})")
        for e in mod.entries:
            if e.cond:
                self.condition(where, e, mod, files, which)

    def condition(self, where: str, e: Entry, mod: Module, files: dict[str, LibCell], which) -> None:
        """A condition must hold wherever the Liberty says the checked pin matters."""
        k = e.keys[0]
        found: dict[str, list[str]] = defaultdict(list)
        for f, lc in files.items():
            if k.kind in ("setup", "hold", "recovery", "removal") and lc.next_state:
                why = uncovered(e.cond, e.cond_on, lc.next_state, lc.state, mod)
                what = f"next_state {lc.next_state}"
            elif k.kind == "path" and not k.ref_edge and e.cond_on and lc.functions.get(k.pin):
                why = uncovered(e.cond, e.cond_on, lc.functions[k.pin], None, mod)
                what = f"{k.pin} function {lc.functions[k.pin]}"
            else:
                why, what = "a condition with no Liberty meaning here", ""
            if why:
                found[f"{why}{f' ({what})' if what else ''}"].append(f)
        for why, fs in found.items():
            self.bad.append(f"{where}: {VERILOG}:{e.line}: '{e.text}': condition '{e.cond}' {why}; "
                            f"{which(fs)}")


def check(root: Path = ROOT, sdf: bool = True) -> Check:
    c = Check(root, sdf)
    c.run()
    return c


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Hold every Verilog model's specify block to the Liberty timing arcs.")
    ap.add_argument("--root", type=Path, default=ROOT, help="project folder (default: this one)")
    ap.add_argument("--no-sdf", action="store_true", help="the Liberty route only (no OpenSTA)")
    a = ap.parse_args(argv)
    try:
        c = check(a.root, not a.no_sdf)
    except (InputError, ToolError) as e:
        print(f"alder.specify_check: {e}", file=sys.stderr)
        return 2
    for b in c.bad:
        print(f"alder.specify_check: DISAGREE {b}")
    print(f"alder.specify_check: {VERILOG} (" + ", ".join(f"{v} {n} entries" for v, n in c.entries.items())
          + f") against {c.groups} Liberty timing groups in lib/"
          + (f" and {c.sdf_entries} entries of their OpenSTA SDF" if c.sdf else "") + f": {len(c.bad)} disagree")
    return 1 if c.bad else 0


if __name__ == "__main__":
    sys.exit(main())
