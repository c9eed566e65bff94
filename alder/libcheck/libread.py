"""What a Liberty file claims, read for the independent check: its operating point (voltage_map,
temperature, the process of its operating_conditions name), and per cell the pins, functions,
flip-flop group, timing and internal-power tables, capacitances, limits and leakage.

Reads with liberty-parser (a pinned project dependency); a file it cannot read gives LibReadError
naming the file.  Nothing of alder.char is imported.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class LibReadError(Exception):
    """The Liberty file cannot be read or lacks what the check needs (message names the file)."""


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]          # values[i][j]; a 1-D table has one row

    def at(self, i: int, j: int = 0) -> float:
        return self.values[i][j] if len(self.values) > 1 else self.values[0][i]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict[str, Table]


@dataclass
class Power:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    related_power: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    clock: bool = False
    timing: list[Timing] = field(default_factory=list)
    power: list[Power] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    cell_leakage: float | None
    leakage: list[tuple[str, float]]         # (when, nW)
    ff: dict | None                          # {"iq", "iqn", "clocked_on", "next_state"}

    def inputs(self) -> list[Pin]:
        return [p for p in self.pins.values() if p.direction == "input"]

    def outputs(self) -> list[Pin]:
        return [p for p in self.pins.values() if p.direction == "output"]


@dataclass
class Library:
    path: Path
    name: str
    process: str
    temperature: float
    voltages: dict[str, float]
    default_max_transition: float
    cells: dict[str, Cell]


def _s(v) -> str:
    return str(v).strip().strip('"')


def _attr(g, name, default=None):
    try:
        v = g[name]
    except (KeyError, IndexError):
        return default
    return default if v is None else v


def _nums(arr) -> list[float]:
    return [float(x) for x in arr]


def _table(g) -> Table:
    i1 = _nums(g.get_array("index_1")[0]) if _attr(g, "index_1") is not None else []
    i2 = _nums(g.get_array("index_2")[0]) if _attr(g, "index_2") is not None else []
    rows = [[float(x) for x in row] for row in g.get_array("values")]
    return Table(i1, i2, rows)


def _tables(g) -> dict[str, Table]:
    return {t.group_name: _table(t) for t in g.groups if _attr(t, "values") is not None}


def read(path: Path | str) -> Library:
    from liberty.parser import parse_liberty
    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except OSError as exc:
        raise LibReadError(f"{path}: cannot read: {exc.strerror or exc}") from None
    except Exception as exc:  # the parser's own errors carry no file name
        raise LibReadError(f"{path}: not a Liberty file liberty-parser can read: "
                           f"{str(exc).splitlines()[0][:200] if str(exc) else type(exc).__name__}") from None
    name = _s(lib.args[0]) if lib.args else ""
    volts: dict[str, float] = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            volts[_s(a.value[0])] = float(a.value[1])
    ocs = lib.get_groups("operating_conditions")
    if not ocs or not volts:
        raise LibReadError(f"{path}: no operating_conditions group or voltage_map")
    oc = ocs[0]
    proc = _s(oc.args[0]).split("_")[0]
    if proc not in PROCESSES:
        raise LibReadError(f"{path}: operating_conditions {_s(oc.args[0])!r} does not start with one of "
                           f"{', '.join(PROCESSES)}")
    cells: dict[str, Cell] = {}
    for c in lib.get_groups("cell"):
        pins: dict[str, Pin] = {}
        for p in c.get_groups("pin"):
            pin = Pin(_s(p.args[0]), _s(_attr(p, "direction", "")), _s(_attr(p, "related_power_pin", "VPWR")))
            f = _attr(p, "function")
            pin.function = _s(f) if f is not None else None
            for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
                v = _attr(p, k)
                setattr(pin, k, float(v) if v is not None else None)
            pin.clock = _s(_attr(p, "clock", "false")) == "true"
            for t in p.get_groups("timing"):
                sense, when = _attr(t, "timing_sense"), _attr(t, "when")
                pin.timing.append(Timing(_s(_attr(t, "related_pin", "")), _s(_attr(t, "timing_type", "combinational")),
                                         _s(sense) if sense is not None else None,
                                         _s(when) if when is not None else None, _tables(t)))
            for w in p.get_groups("internal_power"):
                rp, when = _attr(w, "related_pin"), _attr(w, "when")
                pin.power.append(Power(_s(rp) if rp is not None else None,
                                       _s(when) if when is not None else None, _tables(w)))
            pins[pin.name] = pin
        ff = None
        for g in c.get_groups("ff"):
            ff = {"iq": _s(g.args[0]), "iqn": _s(g.args[1]) if len(g.args) > 1 else "",
                  "clocked_on": _s(_attr(g, "clocked_on", "")), "next_state": _s(_attr(g, "next_state", ""))}
        leak = [(_s(_attr(g, "when", "")), float(_attr(g, "value"))) for g in c.get_groups("leakage_power")]
        cl = _attr(c, "cell_leakage_power")
        cname = _s(c.args[0])
        cells[cname] = Cell(cname, pins, float(cl) if cl is not None else None, leak, ff)
    dmt = _attr(lib, "default_max_transition")
    return Library(path, name, proc, float(_attr(oc, "temperature")), volts,
                   float(dmt) if dmt is not None else 0.0, cells)
