"""Liberty writer (NLDM, pg_pin aware, dual supply ready).

Layer 3 of alder.char beside comb/seq: it reads the result dicts the engine assembles and
imports only spec.py and tech.corners (never the job kinds that produce the results)."""
from __future__ import annotations

import os
import re
import tempfile
from pathlib import Path

from tech.corners import Corner, ls_voltage_ranges

from .spec import functional_next_state, q_outputs

HEADER_COMMENT = """/*
 * {name}: alder_sc standard cells characterized with ngspice (alder.char)
 * Corner: process {proc} (model section {section}), {temp:g} C, VPWR {vddh:.2f} V, VDDL {vddl:.2f} V
 * Thresholds: delay 50% in -> 50% out (of each pin's own supply swing);
 *             slew (index and transition tables) 20% - 80%.
 * Units: time ns, capacitance pF, voltage V, current mA, leakage nW, energy pJ.
 * internal_power: supply energy per event above the settled static current of the state the
 *   event leaves, over a window in which the supply currents settle, minus C*V^2 on rising outputs.
 * internal_power energy: from VPWR, VPB and VDDL (the n-well's charge counts).
 * Input capacitance: charge into the pin from the start of its edge until the cell has settled,
 *   over the pin's own swing.  Flip-flop data pins (every non-clock input): the larger of CLK
 *   low and CLK high (capacitance: the larger state's (rise + fall) / 2); clock pins: the
 *   larger of the two data values with the data idle.
 * Generated file: do not edit.
 */
"""


def _fmt(v: float) -> str:
    return f"{v:.6g}" if abs(v) >= 1e-6 or v == 0 else f"{v:.3e}"


def _list(vals) -> str:
    return ", ".join(_fmt(v) for v in vals)


class W:
    def __init__(self):
        self.lines: list[str] = []
        self.ind = 0

    def __call__(self, s: str = ""):
        self.lines.append("  " * self.ind + s if s else "")

    def open(self, s: str):
        self(s + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self("}")

    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def _table(w: W, name: str, tmpl: str, i1, i2, vals):
    w.open(f'{name} ("{tmpl}")')
    w(f'index_1 ("{_list(i1)}");')
    if i2 is not None:
        w(f'index_2 ("{_list(i2)}");')
        rows = [f'"{_list(r)}"' for r in vals]
        w("values ( \\")
        for k, r in enumerate(rows):
            w("  " + r + (", \\" if k < len(rows) - 1 else " \\"))
        w(");")
    else:
        w(f'values ("{_list(vals)}");')
    w.close()


def _templates(results: list[dict]) -> dict[tuple, str]:
    """(n_slew, n_load) -> template name."""
    t = {}
    for r in results:
        for tm in r["timing"]:
            ns, nl = len(r["slews"]), len(r["loads"][tm["arc"].out])
            t[f"del_{ns}x{nl}"] = (ns, nl)
        for s in r.get("seq_tables", []):
            t[s["template"]] = s["shape"]
    return t


def library(corner: Corner, results: list[dict]) -> str:
    w = W()
    w.lines.append(HEADER_COMMENT.format(name=corner.name, proc=corner.proc, section=corner.section,
                                         temp=corner.temp, vddh=corner.vddh, vddl=corner.vddl).rstrip())
    w.open(f'library ("{corner.name}")')
    w('technology ("cmos");')
    w('delay_model : "table_lookup";')
    w('time_unit : "1ns";')
    w('voltage_unit : "1V";')
    w('current_unit : "1mA";')
    w('pulling_resistance_unit : "1kohm";')
    w('leakage_power_unit : "1nW";')
    w('capacitive_load_unit (1, "pf");')
    w("nom_process : 1;")
    w(f"nom_temperature : {corner.temp:g};")
    w(f"nom_voltage : {corner.vddh:g};")
    for p in ("input_threshold_pct", "output_threshold_pct"):
        for d in ("rise", "fall"):
            w(f"{p}_{d} : 50;")
    for d in ("rise", "fall"):
        w(f"slew_lower_threshold_pct_{d} : 20;")
        w(f"slew_upper_threshold_pct_{d} : 80;")
    w("slew_derate_from_library : 1;")
    w("default_cell_leakage_power : 0;")
    w("default_fanout_load : 1;")
    w("default_inout_pin_cap : 0;")
    w("default_input_pin_cap : 0;")
    w("default_output_pin_cap : 0;")
    w("default_max_transition : 1.5;")
    w('default_leakage_power_density : 0;')
    w(f'voltage_map ("VPWR", {corner.vddh:g});')
    w(f'voltage_map ("VPB", {corner.vddh:g});')
    w(f'voltage_map ("VDDL", {corner.vddl:g});')
    w('voltage_map ("VGND", 0);')
    w('voltage_map ("VNB", 0);')
    w(f'operating_conditions ("{corner.opcond}")' + " {")
    w.ind += 1
    w("process : 1;")
    w(f"temperature : {corner.temp:g};")
    w(f"voltage : {corner.vddh:g};")
    w('tree_type : "balanced_tree";')
    w.close()
    w(f'default_operating_conditions : "{corner.opcond}";')
    for name, (ns, nl) in sorted(_templates(results).items()):
        if name.startswith("del_"):
            for kind, v1, v2 in (("lu_table_template", "input_net_transition", "total_output_net_capacitance"),
                                 ("power_lut_template", "input_transition_time", "total_output_net_capacitance")):
                tname = name if kind == "lu_table_template" else "pwr" + name[3:]
                w.open(f'{kind} ("{tname}")')
                w(f"variable_1 : {v1};")
                w(f"variable_2 : {v2};")
                w(f'index_1 ("{_list(range(1, ns + 1))}");')
                w(f'index_2 ("{_list(range(1, nl + 1))}");')
                w.close()
        else:
            _seq_template(w, name, ns, nl)
    for r in sorted(results, key=lambda r: r["cell"].name):     # one order, whatever the command line's
        _cell(w, r)
    w.close()
    return w.text()


def _pg_pins(w: W, cell):
    pg = {"VPWR": ("primary_power", "VPB"), "VDDL": ("primary_power", None),
          "VGND": ("primary_ground", "VNB"), "VPB": ("nwell", None), "VNB": ("pwell", None)}
    for s in cell.supplies:
        typ, bias = pg[s]
        w.open(f'pg_pin ("{s}")')
        w(f'pg_type : "{typ}";')
        w(f'voltage_name : "{s}";')
        if typ in ("nwell", "pwell"):
            w('physical_connection : "device_layer";')
        if bias and bias in cell.supplies:
            w(f'related_bias_pin : "{bias}";')
        if s == "VDDL" and cell.level_shifter_type:
            w('std_cell_main_rail : "false";')
        w.close()


def _cell(w: W, r: dict):
    cell, corner = r["cell"], r["corner"]
    w.open(f'cell ("{cell.name}")')
    w(f"area : {cell.area:g};")
    if cell.footprint:
        w(f'cell_footprint : "{cell.footprint}";')
    if cell.dont_touch:
        w("dont_touch : true;")
    if cell.dont_use:
        w("dont_use : true;")
    w(f"cell_leakage_power : {_fmt(r['cell_leakage'])};")
    if len(r["leakage"]) > 1:
        for state, val in r["leakage"]:
            w.open("leakage_power ()")
            w(f"value : {_fmt(val)};")
            w(f'when : "{"&".join(k if v else "!" + k for k, v in state.items())}";')
            w.close()
    if cell.dual_supply and cell.level_shifter_type:
        w("is_level_shifter : true;")
        w(f'level_shifter_type : "{cell.level_shifter_type}";')
        # the VDDL / VPWR span of the full corner set (tech/corners.py ls_voltage_ranges)
        (il, ih), (ol, oh) = ls_voltage_ranges()
        w(f"input_voltage_range ({_fmt(il)}, {_fmt(ih)});")
        w(f"output_voltage_range ({_fmt(ol)}, {_fmt(oh)});")
    _pg_pins(w, cell)
    if cell.seq is not None and "ff" in r:
        _ff_group(w, r)
    pwr_down = "!VPWR + VGND" + (" + !VDDL" if cell.dual_supply else "")
    for p in cell.pins:
        w.open(f'pin ("{p.name}")')
        w(f'direction : "{p.direction}";')
        w(f'related_power_pin : "{p.related_power}";')
        w(f'related_ground_pin : "{p.related_ground}";')
        if p.direction == "input":
            cap = r["cap"].get(p.name) or r.get("seq_cap", {}).get(p.name)
            if cap:
                w(f"capacitance : {_fmt(cap.get('cap', (cap['rise'] + cap['fall']) / 2))};")
                w(f"rise_capacitance : {_fmt(cap['rise'])};")
                w(f"fall_capacitance : {_fmt(cap['fall'])};")
            w("max_transition : 1.5;")
            if p.clock:
                w("clock : true;")
            if cell.dual_supply and cell.level_shifter_type and p.related_power == "VDDL":
                w(f'input_signal_level : "{p.related_power}";')
            if p.level_shifter_data and cell.dual_supply:
                w("level_shifter_data_pin : true;")
            if p.signal_type:
                w(f'signal_type : "{p.signal_type}";')
            if cell.seq is not None:
                _pin_constraints(w, r, p.name)
        else:
            if p.function is not None:
                w(f'function : "{p.function}";')
            w(f'power_down_function : "{pwr_down}";')
            tms = [t for t in r["timing"] if t["arc"].out == p.name]
            if tms:
                loads = r["loads"][p.name]
                w(f"max_capacitance : {_fmt(loads[-1])};")
                mt = max(max(max(row) for row in t["tables"][k]) for t in tms
                         for k in ("rise_transition", "fall_transition"))
                w(f"max_transition : {_fmt(max(mt, 1.5))};")
            for t in tms:
                a = t["arc"]
                ns, nl = len(r["slews"]), len(loads)
                w.open("internal_power ()")
                w(f'related_pin : "{a.pin}";')
                if a.when:
                    w(f'when : "{a.when}";')
                for k in ("rise_power", "fall_power"):
                    _table(w, k, f"pwr_{ns}x{nl}", r["slews"], loads, t["power"][k])
                w.close()
                w.open("timing ()")
                w(f'related_pin : "{a.pin}";')
                w(f'timing_sense : "{a.sense}";')
                w('timing_type : "combinational";')
                if a.when:
                    w(f'when : "{a.when}";')
                    w(f'sdf_cond : "{a.when}";')
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    _table(w, k, f"del_{ns}x{nl}", r["slews"], loads, t["tables"][k])
                w.close()
            if cell.seq is not None:
                _clock_to_q(w, r, p.name)
        w.close()
    if cell.seq is not None and "ff" in r:
        write_test_cell(w, r)
    w.close()


# --------------------------------------------------------------------------
# Flip-flop groups (from the "ff" part of a result: alder.char.seq.assemble)
# --------------------------------------------------------------------------
def _seq_template(w: W, name: str, ns: int, nl: int) -> None:
    if name.startswith("vio_"):
        w.open(f'lu_table_template ("{name}")')
        w("variable_1 : related_pin_transition;")
        w("variable_2 : constrained_pin_transition;")
        w(f'index_1 ("{", ".join(str(k) for k in range(1, ns + 1))}");')
        w(f'index_2 ("{", ".join(str(k) for k in range(1, nl + 1))}");')
        w.close()
    elif name.startswith("pwrin_"):
        w.open(f'power_lut_template ("{name}")')
        w("variable_1 : input_transition_time;")
        w(f'index_1 ("{", ".join(str(k) for k in range(1, ns + 1))}");')
        w.close()
    elif name.startswith("mpw_"):
        w.open(f'lu_table_template ("{name}")')
        w("variable_1 : related_pin_transition;")
        w(f'index_1 ("{", ".join(str(k) for k in range(1, ns + 1))}");')
        w.close()


def _ff_group(w: W, r: dict) -> None:
    s = r["cell"].seq
    w.open(f'ff ("{s.iq}", "{s.iqn}")')
    w(f'clocked_on : "{s.clock}";')
    w(f'next_state : "{s.next_state}";')
    w.close()


def _pin_constraints(w: W, r: dict, pin: str) -> None:
    """internal_power of a flip-flop input; min_pulse_width on the clock, setup/hold on data pins."""
    if "ff" not in r:
        return
    s = r["cell"].seq
    cs = list(r["ff"]["cslews"])
    n = len(cs)
    pw = r["ff"]["clk_power"] if pin == s.clock else r["ff"].get("pin_power", {}).get(pin)
    if pw:
        # energy drawn from the supplies per input edge with no output change (pJ)
        ns = len(r["slews"])
        w.open("internal_power ()")
        for k in ("rise", "fall"):
            _table(w, f"{k}_power", f"pwrin_{ns}", r["slews"], None, pw[k])
        w.close()
    if pin == s.clock:
        m = r["ff"]["mpw"]
        w.open("timing ()")
        w(f'related_pin : "{s.clock}";')
        w('timing_type : "min_pulse_width";')
        _table(w, "rise_constraint", f"mpw_{n}", cs, None, m["mpw_high"])
        _table(w, "fall_constraint", f"mpw_{n}", cs, None, m["mpw_low"])
        w.close()
        return
    cons = r["ff"]["cons"].get(pin)
    if not cons:
        return
    for what in ("setup", "hold"):
        w.open("timing ()")
        w(f'related_pin : "{s.clock}";')
        w(f'timing_type : "{what}_rising";')
        for k, d in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            _table(w, k, f"vio_{n}x{n}", cs, cs, cons[what][d])
        w.close()


def _clock_to_q(w: W, r: dict, pin: str) -> None:
    """max_capacitance, internal power and the rising_edge arc of a flip-flop's Q."""
    if "ff" not in r:
        return
    s = r["cell"].seq
    if pin != r["ff"].get("q", pin):
        return
    T = r["ff"]["clkq"]
    loads = r["loads"][pin]
    ns, nl = len(r["slews"]), len(loads)
    w(f"max_capacitance : {loads[-1]:g};")
    w.open("internal_power ()")
    w(f'related_pin : "{s.clock}";')
    for k in ("rise_power", "fall_power"):
        _table(w, k, f"pwr_{ns}x{nl}", r["slews"], loads, r["ff"]["q_power"][k])
    w.close()
    w.open("timing ()")
    w(f'related_pin : "{s.clock}";')
    w('timing_type : "rising_edge";')
    w('timing_sense : "non_unate";')
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        _table(w, k, f"del_{ns}x{nl}", r["slews"], loads, T[k])
    w.close()


def write_test_cell(w: W, r: dict) -> None:
    """test_cell group of a scan flop (OpenROAD scan_replace / DFT tools):
    the functional flop with the scan pins marked by signal_type."""
    cell = r["cell"]
    s = cell.seq
    if s is None or not (s.scan_in and s.scan_enable):
        return
    fn = functional_next_state(s)
    if fn is None:
        return
    qs = dict(q_outputs(cell))
    w.open("test_cell ()")
    w.open(f'ff ("{s.iq}", "{s.iqn}")')
    w(f'clocked_on : "{s.clock}";')
    w(f'next_state : "{fn}";')
    w.close()
    for p in cell.pins:
        w.open(f'pin ("{p.name}")')
        w(f'direction : "{p.direction}";')
        if p.direction == "input":
            st = {s.scan_in: "test_scan_in", s.scan_enable: "test_scan_enable"}.get(p.name)
            if st:
                w(f'signal_type : "{st}";')
        else:
            if p.function is not None:
                w(f'function : "{p.function}";')
            if p.name in qs:
                w(f'signal_type : "{"test_scan_out" if qs[p.name] else "test_scan_out_inverted"}";')
        w.close()
    w.close()


class MergeError(ValueError):
    """An existing Liberty file cannot take the freshly characterized cells."""


_CELL_OPEN = re.compile(r'^  cell \("([^"]+)"\) \{$')
_TEMPLATE = re.compile(r'^  (?:lu_table_template|power_lut_template) \("([^"]+)"\) \{$')


def cell_blocks(text: str, where: str = "<text>") -> tuple[list[str], dict[str, list[str]], list[str]]:
    """Split a library written by `library` into (lines before the first cell, {cell: its lines},
    closing lines). Raises MergeError naming `where` if a cell block is not closed."""
    lines = text.splitlines()
    head: list[str] = []
    cells: dict[str, list[str]] = {}
    i = 0
    while i < len(lines) and not _CELL_OPEN.match(lines[i]):
        head.append(lines[i])
        i += 1
    while i < len(lines):
        m = _CELL_OPEN.match(lines[i])
        if not m:
            break
        depth, j = 0, i
        while j < len(lines):
            depth += lines[j].count("{") - lines[j].count("}")
            j += 1
            if depth == 0:
                break
        if depth != 0:
            raise MergeError(f"{where}: cell {m.group(1)} is not closed")
        cells[m.group(1)] = lines[i:j]
        i = j
    return head, cells, lines[i:]


def merge(existing: str, fresh: str, where: str = "<existing>") -> str:
    """The existing library with the cells of `fresh` (same corner) put in: a cell already there is
    replaced in place, a new one is appended; every other line stays as it was."""
    head, cells, tail = cell_blocks(existing, where)
    fhead, fcells, _ = cell_blocks(fresh, "<fresh>")
    if not cells or tail[:1] != ["}"]:
        raise MergeError(f"{where}: not a library written by alder.char (no cell groups or no closing brace)")
    name = next((l for l in head if l.startswith("library (")), None)
    if name != next((l for l in fhead if l.startswith("library (")), None):
        raise MergeError(f"{where}: library name {name!r} differs from the characterized corner's")
    have = {m.group(1) for l in head if (m := _TEMPLATE.match(l))}
    need = {m.group(1) for l in fhead if (m := _TEMPLATE.match(l))}
    if need - have:
        raise MergeError(f"{where}: lacks the table templates {sorted(need - have)}")
    for c, block in fcells.items():
        cells[c] = block
    out = head + [l for b in cells.values() for l in b] + tail
    return "\n".join(out) + "\n"


def write(path: Path, corner: Corner, results: list[dict], merge_into: bool = False) -> Path:
    """Write the library atomically (temp file in the same directory, then rename). merge_into:
    put these cells into the existing file at `path` (see `merge`) instead of replacing it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = library(corner, results)
    if merge_into and path.is_file():
        text = merge(path.read_text(), text, str(path))
    fd, tmp = tempfile.mkstemp(prefix=path.name + ".", suffix=".tmp", dir=path.parent)
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.chmod(tmp, 0o644)
    os.replace(tmp, path)
    return path
