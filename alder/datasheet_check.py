"""Every figure of datasheets/<cell>.md held to the committed file it quotes (issue 45).

    python -m alder.datasheet_check [--root DIR]

What is checked, per datasheet (every datasheets/*.md, and a datasheet for every cell the committed
Liberty files hold):
- the timing section: each `### <corner>` names lib/alder_sc__<corner>.lib, which must hold the
  cell. Each row of the arc table is looked up by the input slew and load it prints: the one entry
  of each table axis that rounds to the printed value, the axis chosen by the template's variable
  names (input_net_transition, total_output_net_capacitance), never by the table position the
  writer used. Its rise, fall, rise tr. and fall tr. must be that point's cell_rise, cell_fall,
  rise_transition and fall_transition of the timing group of the printed arc and type; input
  capacitances the pin's `capacitance`; setup and hold (rise/fall = the constrained pin's edge) the
  setup_rising and hold_rising rise/fall_constraint at the CLK and pin slews the table's heading
  prints (related_pin_transition, constrained_pin_transition); min pulse width high and low the
  min_pulse_width rise and fall_constraint at the printed clock slews; leakage the
  cell_leakage_power and each `when` state's leakage_power. Every timing group of the cell must
  appear (a delay arc in the arc table, a setup or hold in the constraints, a min_pulse_width in
  its line), every input pin's capacitance and every leakage state too; a cell no file holds must
  say so.
- size (LEF SIZE and SITE, Liberty area), pins (Liberty direction and function), supplies (Liberty
  pg_pin), devices (the cell's CDL), a converter's VDDL and VPWR ranges (Liberty
  input_voltage_range, output_voltage_range) and its quoted rows of reports/unmet.md.

A printed figure agrees when it is the file's value rounded to the digits printed: |printed -
value| <= half a unit of its last printed digit (+1e-9 of float noise). The Liberty files are read
by alder/libread.py, a small reader of the checks' own, not by the liberty-parser package the writer (alder/views.py) uses, and
nothing is imported from the writer. The sign-off lines (DRC, LVS) are held by
tests/test_datasheets.py, which regenerates every datasheet from the test session's own DRC and LVS
runs and compares it with the committed file.

Exit 0 when every figure agrees; 1 with one line per disagreement (file, section, row, printed,
source and its value); 2 with one line naming a file that cannot be read or parsed.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .libread import Group, InputError, read_liberty

ROOT = Path(__file__).resolve().parent.parent
LIB_PREFIX = "alder_sc__"


# ---- the Liberty files, read by alder/libread.py (the checks' own reader) ----------------------
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text: str, base: str, path: Path) -> float:
    m = re.fullmatch(rf"\s*([0-9.]*)\s*([fpnumk]?){base}\s*", text or "", re.I)
    if not m:
        raise InputError(f"{path}: unit '{text}' is not a {base} unit")
    return float(m.group(1) or 1) * _PREFIX[m.group(2).lower()]


@dataclass
class Lib:
    path: Path
    root: Group
    ps: float        # one file time unit in ps
    ff: float        # one file capacitance unit in fF
    nw: float        # one file leakage unit in nW
    templates: dict[str, Group]
    cells: dict[str, Group]


def load_lib(path: Path) -> Lib:
    lib = read_liberty(path)
    cap = lib.attr("capacitive_load_unit")
    if not isinstance(cap, list) or len(cap) != 2:
        raise InputError(f"{path}: no capacitive_load_unit")
    tmpl = {g.name: g for g in lib.groups if g.kind.endswith("_template")}
    return Lib(path, lib, _unit(lib.attr("time_unit"), "s", path) / 1e-12,
               float(cap[0]) * _unit(cap[1], "f", path) / 1e-15,
               _unit(lib.attr("leakage_power_unit"), "W", path) / 1e-9, tmpl,
               {c.name: c for c in lib.sub("cell")})


def _numbers(v, path: Path) -> list[float]:
    if isinstance(v, list):
        v = ",".join(v)
    try:
        return [float(x) for x in str(v).replace(" ", "").split(",") if x]
    except ValueError:
        raise InputError(f"{path}: a table holds a non-number: {v}") from None


@dataclass
class Table:
    axes: dict[str, list[float]]      # variable name -> index values, in axis order
    order: list[str]
    values: list[list[float]]          # values[i][j] (a 1-D table: [[v0, v1, ...]])

    def at(self, point: dict[str, int]) -> float:
        if len(self.order) == 1:
            return self.values[0][point[self.order[0]]]
        return self.values[point[self.order[0]]][point[self.order[1]]]


def table(lib: Lib, g: Group) -> Table:
    t = lib.templates.get(g.name)
    if t is None:
        raise InputError(f"{lib.path}: table template '{g.name}' is not defined")
    order = [t.attr(f"variable_{k}") for k in (1, 2, 3) if t.attr(f"variable_{k}")]
    axes = {}
    for k, var in enumerate(order, 1):
        src = g.attr(f"index_{k}") or t.attr(f"index_{k}")
        axes[var] = _numbers(src, lib.path)
    rows = g.attrs.get("values")
    if not rows:
        raise InputError(f"{lib.path}: a {g.kind} table without values")
    vals = [_numbers(r, lib.path) for r in rows[0]]
    if len(order) == 1:
        vals = [sum(vals, [])]
        ok = len(vals[0]) == len(axes[order[0]])
    else:
        ok = len(vals) == len(axes[order[0]]) and all(len(r) == len(axes[order[1]]) for r in vals)
    if not ok:
        raise InputError(f"{lib.path}: a {g.kind} ({g.name}) table's values do not fit its index")
    return Table(axes, order, vals)


# ---- printed figures ---------------------------------------------------------------------------
def half_unit(printed: str) -> float:
    """Half a unit of the last digit of a printed number ('52.5' -> 0.05, '2.888e-08' -> 5e-12)."""
    m = re.fullmatch(r"\s*-?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?\s*", printed)
    if not m or not (m.group(1) or m.group(2)):
        raise ValueError(printed)
    return 0.5 * 10.0 ** (-len(m.group(2) or "") + int(m.group(3) or 0))


def agrees(printed: str, value: float) -> bool:
    return abs(float(printed) - value) <= half_unit(printed) + 1e-9 * max(1.0, abs(value))


def index_of(axis: list[float], printed: str, scale: float) -> int | None:
    """The one entry of an axis that rounds to the printed value; None when none or several do."""
    hits = [k for k, v in enumerate(axis) if agrees(printed, v * scale)]
    return hits[0] if len(hits) == 1 else None


# ---- the datasheet -----------------------------------------------------------------------------
@dataclass
class Section:
    corner: str
    line: int
    lines: list[tuple[int, str]]


def table_rows(lines: list[tuple[int, str]], header: str) -> list[tuple[int, list[str]]]:
    """The rows of the Markdown table whose header line starts with `header` (cells split at each
    '|' not escaped as '\\|', the escape then undone)."""
    out, inside = [], False
    for n, l in lines:
        if l.startswith(header):
            inside = True
            continue
        if inside:
            if not l.startswith("|"):
                if out or l.strip():
                    break
                continue
            if re.fullmatch(r"\|(\s*-+\s*\|)+", l.strip()):
                continue
            body = l.strip()[1:-1] if l.strip().endswith("|") else l.strip()[1:]
            out.append((n, [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", body)]))
    return out


class Check:
    def __init__(self, root: Path):
        self.root = root
        self.bad: list[str] = []
        self.figures = 0
        self.rows = 0
        self.libs: dict[str, Lib] = {}

    # one printed figure against its source value
    def fig(self, where: str, what: str, printed: str, value: float | None, source: str) -> None:
        self.figures += 1
        try:
            ok = value is not None and agrees(printed, value)
        except ValueError:
            self.bad.append(f"{where}: {what} '{printed}' is not a number ({source})")
            return
        if not ok:
            shown = "absent" if value is None else f"{value:.6g}"
            self.bad.append(f"{where}: {what} {printed}, {source} {shown}")

    def lib(self, corner: str) -> Lib | None:
        path = self.root / "lib" / f"{LIB_PREFIX}{corner}.lib"
        if corner not in self.libs:
            self.libs[corner] = load_lib(path) if path.is_file() else None
        return self.libs[corner]

    def all_libs(self) -> dict[str, Lib]:
        for p in sorted((self.root / "lib").glob(f"{LIB_PREFIX}*.lib")):
            self.lib(p.stem[len(LIB_PREFIX):])
        return {k: v for k, v in self.libs.items() if v is not None}

    # ---- per datasheet
    def datasheet(self, md: Path) -> None:
        name = md.stem
        full = LIB_PREFIX + name
        rel = f"datasheets/{md.name}"
        try:
            text = md.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise InputError(f"{md}: cannot read: {e}") from None
        lines = list(enumerate(text.splitlines(), 1))
        if not lines or lines[0][1].strip() != f"# {full}":
            self.bad.append(f"{rel}:1: title is not '# {full}'")
        holders = {c: l for c, l in self.all_libs().items() if full in l.cells}
        self.size(rel, full, lines, holders)
        self.devices(rel, name, full, lines)
        self.pins(rel, full, lines, holders)
        self.converter(rel, name, full, lines, holders)
        self.timing(rel, full, lines, holders)

    def size(self, rel, full, lines, holders) -> None:
        m = [(n, re.match(r"- Size: (\S+) x (\S+) um \((\d+) sites of (\S+) um\), area (\S+) um\^2$", l))
             for n, l in lines if l.startswith("- Size:")]
        if len(m) != 1 or not m[0][1]:
            self.bad.append(f"{rel}: no one '- Size: W x H um (N sites of S um), area A um^2' line")
            return
        n, g = m[0]
        w, h, sites, site, area = g.groups()
        lef = self.root / "lef" / "alder_sc.lef"
        try:
            lt = lef.read_text()
        except OSError as e:
            raise InputError(f"{lef}: cannot read: {e.strerror or e}") from None
        mac = re.search(rf"^MACRO {re.escape(full)}\n(.*?)^END {re.escape(full)}\n", lt, re.S | re.M)
        st = re.search(r"^SITE (\S+)\n(.*?)^END \1", lt, re.S | re.M)
        where = f"{rel}:{n}: size"
        if not mac or not st:
            self.bad.append(f"{where}: {lef.name} has no MACRO {full} or no SITE")
            return
        lw, lh = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", mac.group(1)).groups())
        sw = float(re.search(r"SIZE (\S+) BY", st.group(2)).group(1))
        self.fig(where, "width", w, lw, f"LEF SIZE width")
        self.fig(where, "height", h, lh, f"LEF SIZE height")
        self.fig(where, "site width", site, sw, f"LEF SITE {st.group(1)} width")
        self.fig(where, "sites", sites, lw / sw, "LEF width / site")
        self.fig(where, "area", area, lw * lh, "LEF width x height")
        for c, lib in holders.items():
            a = lib.cells[full].attr("area")
            self.fig(where, "area", area, float(a) if a else None, f"lib/{lib.path.name} area")

    def devices(self, rel, name, full, lines) -> None:
        cdl = self.root / "cells" / name / f"{full}.cdl"
        rows = table_rows(lines, "| device |")
        if not cdl.is_file():
            if rows:
                self.bad.append(f"{rel}: devices listed, no {cdl.relative_to(self.root)}")
            return
        src, inside = {}, False
        for l in cdl.read_text().splitlines():
            t = l.split()
            if t[:2] == [".SUBCKT", full] or t[:2] == [".subckt", full]:
                inside = True
            elif t[:1] in ([".ENDS"], [".ends"]):
                inside = False
            elif inside and t and t[0][0] in "Xx":
                kv = dict(x.split("=", 1) for x in t if "=" in x)
                src[t[0]] = (" ".join(t[1:5]), t[5], kv.get("w"), kv.get("l"))
        where = f"{rel}: devices"
        seen = set()
        for n, r in rows:
            if len(r) != 5:
                self.bad.append(f"{rel}:{n}: device row has {len(r)} cells, not 5")
                continue
            dev, nets, model, w, l = r
            seen.add(dev)
            s = src.get(dev)
            if s is None:
                self.bad.append(f"{rel}:{n}: device {dev} is not in {cdl.name}")
                continue
            if (nets, model) != s[:2]:
                self.bad.append(f"{rel}:{n}: device {dev} '{nets} {model}', {cdl.name} '{s[0]} {s[1]}'")
            self.fig(f"{rel}:{n}: device {dev}", "w", w, float(s[2]) if s[2] else None, f"{cdl.name} w")
            self.fig(f"{rel}:{n}: device {dev}", "l", l, float(s[3]) if s[3] else None, f"{cdl.name} l")
        for dev in sorted(set(src) - seen):
            self.bad.append(f"{where}: {cdl.name}'s {dev} is not listed")

    def pins(self, rel, full, lines, holders) -> None:
        rows = {r[0]: (n, r) for n, r in table_rows(lines, "| pin | direction |")}
        sup = [l for n, l in lines if l.startswith("- Supplies:")]
        for c, lib in holders.items():
            cell = lib.cells[full]
            for p in cell.sub("pin"):
                n, r = rows.get(p.name, (None, None))
                if r is None:
                    self.bad.append(f"{rel}: pin {p.name} of lib/{lib.path.name} is not in the pin table")
                    continue
                fn = p.attr("function") or "-"
                if r[1:] != [p.attr("direction"), fn]:
                    self.bad.append(f"{rel}:{n}: pin {p.name} '{r[1]} {r[2]}', lib/{lib.path.name} "
                                    f"'{p.attr('direction')} {fn}'")
            extra = set(rows) - {p.name for p in cell.sub("pin")}
            if extra:
                self.bad.append(f"{rel}: pins {sorted(extra)} are not pins of {full} in lib/{lib.path.name}")
            pg = sorted(g.name for g in cell.sub("pg_pin"))
            got = sorted(x.strip() for x in sup[0].split(":", 1)[1].split(",")) if sup else []
            if got != pg:
                self.bad.append(f"{rel}: supplies {got}, lib/{lib.path.name} pg_pin {pg}")

    def converter(self, rel, name, full, lines, holders) -> None:
        for n, l in lines:
            m = re.match(r"- Works from VDDL (\S+)-(\S+) V into VPWR (\S+)-(\S+) V", l)
            if not m:
                continue
            for c, lib in holders.items():
                cell = lib.cells[full]
                for k, key in ((0, "input_voltage_range"), (2, "output_voltage_range")):
                    rng = cell.attr(key)
                    for j in (0, 1):
                        v = float(rng[j]) if isinstance(rng, list) and len(rng) == 2 else None
                        self.fig(f"{rel}:{n}", key, m.group(k + j + 1), v, f"lib/{lib.path.name} {key}[{j}]")
        if not any(l == "## Level converter" for _, l in lines):
            return
        quoted, inside = [], False
        for n, l in lines:
            if l.startswith("- Targets not met"):
                inside = True
            elif inside and l.startswith("  - "):
                quoted.append((n, re.match(r"  - (\S+): (.*)$", l)))
            else:
                inside = False
        from .unmet import UnmetError, parse
        try:
            rows = {r["id"]: r for r in parse(self.root / "reports" / "unmet.md")}
        except UnmetError as e:
            raise InputError(str(e)) from None
        for n, m in quoted:
            r = rows.get(m.group(1)) if m else None
            if r is None or m.group(2) != f"{r['target']}: {r['measured']} ({r['netlist / bench']})":
                self.bad.append(f"{rel}:{n}: quoted unmet row {m.group(1) if m else '?'} is not reports/unmet.md's")
        named = {i for i in rows if i.endswith(f"-{name}") or f"-{name}-" in i}
        missing = named - {m.group(1) for _, m in quoted if m}
        if missing:
            self.bad.append(f"{rel}: reports/unmet.md rows naming {name} not quoted: {sorted(missing)}")

    # ---- the timing section
    def timing(self, rel, full, lines, holders) -> None:
        secs: list[Section] = []
        cur = None
        for n, l in lines:
            if l.startswith("### "):
                cur = Section(l[4:].strip(), n, [])
                secs.append(cur)
            elif l.startswith("## ") or l.startswith("# "):
                cur = None
            elif cur is not None:
                cur.lines.append((n, l))
        if not holders:
            if secs or not any("Not characterized" in l for _, l in lines):
                self.bad.append(f"{rel}: no committed Liberty holds {full}, and the datasheet does not say so")
            return
        if not secs:
            self.bad.append(f"{rel}: {', '.join(l.path.name for l in holders.values())} hold {full}; "
                            "the datasheet has no timing section")
        for s in secs:
            lib = self.lib(s.corner)
            where = f"{rel}:{s.line}: {s.corner}"
            if lib is None or full not in lib.cells:
                self.bad.append(f"{where}: lib/{LIB_PREFIX}{s.corner}.lib "
                                f"{'does not hold ' + full if lib else 'is not a committed Liberty file'}")
                continue
            self.section(rel, s, lib, lib.cells[full])

    def section(self, rel, s: Section, lib: Lib, cell: Group) -> None:
        src = f"lib/{lib.path.name}"
        pins = {p.name: p for p in cell.sub("pin")}
        timings = [(p.name, t) for p in pins.values() for t in p.sub("timing")]
        shown: set[int] = set()
        # input capacitance
        caps = [(n, l) for n, l in s.lines if l.startswith("Input capacitance:")]
        printed = {}
        for n, l in caps:
            for item in l.split(":", 1)[1].strip().rstrip(".").split(","):
                m = re.fullmatch(r"\s*(\S+) (\S+) fF\s*", item)
                if m:
                    printed[m.group(1)] = (n, m.group(2))
                else:
                    self.bad.append(f"{rel}:{n}: {s.corner}: capacitance '{item.strip()}' not 'PIN VALUE fF'")
        for name, p in pins.items():
            if p.attr("direction") != "input" or p.attr("capacitance") is None:
                continue
            if name not in printed:
                self.bad.append(f"{rel}:{s.line}: {s.corner}: input capacitance of {name} not shown ({src})")
                continue
            n, v = printed.pop(name)
            self.fig(f"{rel}:{n}: {s.corner}: {name}", "capacitance (fF)", v,
                     float(p.attr("capacitance")) * lib.ff, f"{src} capacitance")
        for name, (n, v) in printed.items():
            self.bad.append(f"{rel}:{n}: {s.corner}: capacitance of {name}, which {src} gives no input capacitance")
        # the arc table
        cols = (("rise", "cell_rise"), ("fall", "cell_fall"), ("rise tr.", "rise_transition"),
                ("fall tr.", "fall_transition"))
        for n, r in table_rows(s.lines, "| arc | type |"):
            self.rows += 1
            where = f"{rel}:{n}: {s.corner}: {' | '.join(r[:4])}"
            if len(r) != 8 or " -> " not in r[0]:
                self.bad.append(f"{where}: not 'arc | type | slew | load | rise | fall | rise tr. | fall tr.'")
                continue
            rp, pin = r[0].split(" -> ")
            hits = [(k, t) for k, (pn, t) in enumerate(timings) if pn == pin and t.attr("related_pin") == rp
                    and (t.attr("timing_type") or "combinational") == r[1]]
            if len(hits) != 1:
                self.bad.append(f"{where}: {len(hits)} timing groups of {src} are this arc and type")
                continue
            k, t = hits[0]
            shown.add(k)
            for (head, kind), val in zip(cols, r[4:]):
                g = t.sub(kind)
                if not g:
                    if val != "-":
                        self.bad.append(f"{where}: {head} {val}, {src} has no {kind}")
                    continue
                tab = table(lib, g[0])
                need = {"input_net_transition": (r[2], 1.0), "total_output_net_capacitance": (r[3], lib.ff)}
                if set(tab.order) != set(need):
                    self.bad.append(f"{where}: {kind} of {src} is over {tab.order}, not slew and load")
                    continue
                pt = {var: index_of(tab.axes[var], *need[var]) for var in tab.order}
                lost = [var for var, x in pt.items() if x is None]
                if lost:
                    self.bad.append(f"{where}: {kind}: no one {'/'.join(lost)} index of {src} prints as "
                                    f"{' / '.join(need[v][0] for v in lost)}")
                    continue
                self.fig(where, f"{head} (ps)", val, tab.at(pt) * lib.ps, f"{src} {kind}")
        # constraints
        head = [(n, l) for n, l in s.lines if l.startswith("Constraints vs ")]
        con = table_rows(s.lines, "| pin | setup rise |")
        if head:
            n0, l = head[0]
            m = re.search(r"Constraints vs (\S+) rising .*at \S+ and pin slew (\S+) ns / (\S+) ns", l)
            if not m:
                self.bad.append(f"{rel}:{n0}: {s.corner}: constraint heading without its clock and slews")
            else:
                clk, s1, s2 = m.groups()
                for n, r in con:
                    self.constraint(rel, s, lib, n, r, clk, (s1, s2), timings, shown)
        elif con:
            self.bad.append(f"{rel}: {s.corner}: a constraint table without its heading")
        for n, l in s.lines:
            if l.startswith("min pulse width "):
                self.mpw(rel, s, lib, n, l, timings, shown)
        for k, (pn, t) in enumerate(timings):
            if k not in shown:
                self.bad.append(f"{rel}:{s.line}: {s.corner}: {src}'s {t.attr('related_pin')} -> {pn} "
                                f"{t.attr('timing_type') or 'combinational'} is not in the datasheet")
        self.leakage(rel, s, lib, cell)

    def constraint(self, rel, s, lib, n, r, clk, slews, timings, shown) -> None:
        src = f"lib/{lib.path.name}"
        where = f"{rel}:{n}: {s.corner}: constraint {r[0]}"
        if len(r) != 5:
            self.bad.append(f"{where}: not 'pin | setup rise | setup fall | hold rise | hold fall'")
            return
        cols = (("setup rise", "setup_rising", "rise_constraint"), ("setup fall", "setup_rising", "fall_constraint"),
                ("hold rise", "hold_rising", "rise_constraint"), ("hold fall", "hold_rising", "fall_constraint"))
        for (head, ttype, kind), val in zip(cols, r[1:]):
            hits = [(k, t) for k, (pn, t) in enumerate(timings) if pn == r[0] and t.attr("related_pin") == clk
                    and t.attr("timing_type") == ttype]
            if len(hits) != 1 or not hits[0][1].sub(kind):
                if val != "-":
                    self.bad.append(f"{where}: {head} {val}, {src} has {len(hits)} {ttype} groups vs {clk} "
                                    f"with a {kind}")
                continue
            k, t = hits[0]
            shown.add(k)
            parts = [x.strip() for x in val.split("/")]
            tab = table(lib, t.sub(kind)[0])
            if len(parts) != 2 or set(tab.order) != {"related_pin_transition", "constrained_pin_transition"}:
                self.bad.append(f"{where}: {head} '{val}' against a table over {tab.order}")
                continue
            for sl, v in zip(slews, parts):
                pt = {var: index_of(tab.axes[var], sl, 1.0) for var in tab.order}
                if None in pt.values():
                    self.bad.append(f"{where}: {head}: no one index of {src} {kind} prints as {sl} ns")
                    continue
                self.fig(where, f"{head} at {sl} ns (ps)", v, tab.at(pt) * lib.ps, f"{src} {ttype} {kind}")

    def mpw(self, rel, s, lib, n, l, timings, shown) -> None:
        src = f"lib/{lib.path.name}"
        m = re.fullmatch(r"min pulse width (\S+): high (\S+) / (\S+) ps, low (\S+) / (\S+) ps "
                         r"\((\S+) slew (\S+) / (\S+) ns\)\.", l.strip())
        where = f"{rel}:{n}: {s.corner}: min pulse width"
        if not m:
            self.bad.append(f"{where}: not 'min pulse width PIN: high A / B ps, low C / D ps (PIN slew X / Y ns).'")
            return
        pin, h1, h2, l1, l2, _, s1, s2 = m.groups()
        hits = [(k, t) for k, (pn, t) in enumerate(timings) if pn == pin and t.attr("timing_type") == "min_pulse_width"]
        if len(hits) != 1:
            self.bad.append(f"{where}: {src} has {len(hits)} min_pulse_width groups on {pin}")
            return
        k, t = hits[0]
        shown.add(k)
        for kind, vals in (("rise_constraint", (h1, h2)), ("fall_constraint", (l1, l2))):
            if not t.sub(kind):
                self.bad.append(f"{where}: {src} has no {kind}")
                continue
            tab = table(lib, t.sub(kind)[0])
            if tab.order != ["related_pin_transition"]:
                self.bad.append(f"{where}: {kind} of {src} is over {tab.order}")
                continue
            for sl, v in zip((s1, s2), vals):
                i = index_of(tab.axes["related_pin_transition"], sl, 1.0)
                if i is None:
                    self.bad.append(f"{where}: no one index of {src} {kind} prints as {sl} ns")
                    continue
                self.fig(where, f"{'high' if kind == 'rise_constraint' else 'low'} at {sl} ns (ps)", v,
                         tab.at({"related_pin_transition": i}) * lib.ps, f"{src} min_pulse_width {kind}")

    def leakage(self, rel, s, lib, cell) -> None:
        src = f"lib/{lib.path.name}"
        lk = [(n, l) for n, l in s.lines if l.startswith("Leakage (nW):")]
        states = {(g.attr("when") or "all"): g.attr("value") for g in cell.sub("leakage_power")}
        total = cell.attr("cell_leakage_power")
        if not lk:
            if states or total is not None:
                self.bad.append(f"{rel}:{s.line}: {s.corner}: {src} gives leakage; the datasheet does not")
            return
        n, l = lk[0]
        body = l.split(":", 1)[1].strip().rstrip(".")
        head, _, rest = body.partition(";")
        m = re.fullmatch(r"cell (\S+)", head.strip())
        where = f"{rel}:{n}: {s.corner}: leakage"
        self.fig(where, "cell (nW)", m.group(1) if m else "?", float(total) * lib.nw if total is not None else None,
                 f"{src} cell_leakage_power")
        seen = set()
        for item in (x for x in rest.split(",") if x.strip()):
            w, _, v = item.strip().rpartition(": ")
            seen.add(w)
            val = states.get(w)
            self.fig(where, f"{w} (nW)", v, float(val) * lib.nw if val is not None else None,
                     f"{src} leakage_power when {w}")
        for w in sorted(set(states) - seen):
            self.bad.append(f"{where}: {src}'s state {w} is not shown")

    def run(self) -> None:
        ds = self.root / "datasheets"
        if not ds.is_dir():
            raise InputError(f"{ds}: missing")
        files = sorted(ds.glob("*.md"))
        if not files:
            raise InputError(f"{ds}: no datasheet")
        for md in files:
            self.datasheet(md)
        named = {LIB_PREFIX + f.stem for f in files}
        for lib in self.all_libs().values():
            for c in sorted(set(lib.cells) - named):
                self.bad.append(f"datasheets/: no datasheet for {c}, which lib/{lib.path.name} holds")


def check(root: Path = ROOT) -> Check:
    c = Check(root)
    c.run()
    return c


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Hold every datasheet figure to the committed file it quotes.")
    ap.add_argument("--root", type=Path, default=ROOT, help="project folder (default: this one)")
    a = ap.parse_args(argv)
    try:
        c = check(a.root)
    except InputError as e:
        print(f"alder.datasheet_check: {e}", file=sys.stderr)
        return 2
    for b in c.bad:
        print(f"alder.datasheet_check: DISAGREE {b}")
    n = len(list((a.root / "datasheets").glob("*.md")))
    print(f"alder.datasheet_check: {n} datasheets, {c.rows} timing rows, {c.figures} figures checked, "
          f"{len(c.bad)} disagree")
    return 1 if c.bad else 0


if __name__ == "__main__":
    sys.exit(main())
