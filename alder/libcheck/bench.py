"""ngspice decks of the independent Liberty check: one deck per cell and Liberty file, written here
from what the Liberty file claims (voltage_map, temperature, process, pin swings) and the cell's
extracted netlist, with every run of that cell in one .control block.

A run is a transient (`tran`) or an operating point (`op`) with the input sources re-programmed
by `alter`; each run's results are echoed as `@R <run> <name> <value>` and read back here.  A
measurement that fails keeps its sentinel (1e99) and reads as None.

Nothing of alder.char is imported: the decks, thresholds and windows are this module's own.
ngspice is started by alder.spice.run (one thread per process, the PDK's init file).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from alder import spice
from alder.lvs import subckt_ports
from tech import corners

from .libread import Cell, Library

SENTINEL = 1e99
RAMP_PER_SLEW = 1 / 0.6        # a Liberty slew is 20-80 % of the swing: the full linear ramp is slew/0.6


def num(x: float) -> str:
    return f"{x:.9g}"


def model_section(lib: Library, folder: Path) -> Path:
    """The PDK model section of the Liberty file's process (the combined library's sf and fs
    sections act opposite to their names: tech.corners.MODEL_SECTION maps them)."""
    return spice.model_section(corners.MODEL_SECTION[lib.process], folder)


@dataclass
class Deck:
    lib: Library
    cell: Cell
    netlist: Path
    models: Path
    runs: list[str] = field(default_factory=list)
    names: dict[str, list[str]] = field(default_factory=dict)

    def __post_init__(self):
        self.ports = subckt_ports(self.netlist, self.cell.name)
        if self.ports is None:
            raise ValueError(f"{self.netlist}: no .subckt {self.cell.name}")
        unknown = [p for p in self.ports if p not in self.lib.voltages and p not in self.cell.pins]
        if unknown:
            raise ValueError(f"{self.netlist}: port(s) {', '.join(unknown)} of {self.cell.name} are neither "
                             f"a voltage_map name nor a pin of {self.lib.path.name}")
        self.supplies = [p for p in self.ports if p in self.lib.voltages]
        self.inputs = [p.name for p in self.cell.inputs()]
        self.outputs = [p.name for p in self.cell.outputs()]

    # -- what the Liberty file says about a pin ---------------------------------------------------
    def swing(self, pin: str) -> float:
        return self.lib.voltages[self.cell.pins[pin].related_power]

    def powered(self) -> list[str]:
        """Supplies at a non-zero voltage: their charge is the cell's energy."""
        return [s for s in self.supplies if self.lib.voltages[s] != 0.0]

    # -- deck text --------------------------------------------------------------------------------
    def circuit(self) -> list[str]:
        L = [f"* independent Liberty check: {self.cell.name} against {self.lib.path.name}",
             f".include {self.models}", f".include {self.netlist}", f".temp {num(self.lib.temperature)}",
             ".options reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15"]
        for s in self.supplies:
            L.append(f"VS_{s} {s} 0 {num(self.lib.voltages[s])}")
        for p in self.inputs:
            L.append(f"VIN_{p} {p} 0 pwl(0 0 1 0)")
        for p in self.outputs:
            L.append(f"CL_{p} {p} 0 1f")
        L.append(f"XDUT {' '.join(self.ports)} {self.cell.name}")
        return L

    def text(self) -> str:
        return "\n".join(self.circuit() + [".control", "set noaskquit"] + self.runs + ["quit", ".endc", ".end", ""])

    # -- runs -------------------------------------------------------------------------------------
    def _sources(self, waves: dict[str, list[tuple[float, float]]], loads: dict[str, float]) -> list[str]:
        L = []
        for p in self.inputs:
            w = waves.get(p, [(0.0, 0.0)])
            if w[-1][0] < 1.0:
                w = list(w) + [(1.0, w[-1][1])]
            L.append(f"alter @VIN_{p}[pwl] = [ " + " ".join(f"{num(t)} {num(v)}" for t, v in w) + " ]")
        for o in self.outputs:
            L.append(f"alter CL_{o} = {num(loads.get(o, 1e-18))}")
        return L

    def tran(self, tag: str, waves, loads, tstop: float, tmax: float, meas: list[tuple[str, str]]) -> None:
        """A transient to tstop (s) with max step tmax; meas: (name, `meas tran` body)."""
        L = [f"* run {tag}"] + self._sources(waves, loads)
        L.append(f"tran {num(tmax / 4)} {num(tstop)} 0 {num(tmax)}")
        for name, body in meas:
            L += [f"let {name} = {SENTINEL:g}", f"meas tran {name} {body}"]
        L += [f'echo "@R {tag} {name} $&{name}"' for name, _ in meas]
        L.append("destroy all")
        self.runs += L
        self.names[tag] = [n for n, _ in meas]

    def _currents(self, tag: str, L: list[str], at_end: bool) -> None:
        """Read every supply's current (A) after the analysis in L (at its last point for a
        transient) into the run's results."""
        names = []
        for s in self.supplies:
            b = f"vs_{s.lower()}#branch"
            L.append(f"let i_{s} = {b}[length({b})-1]" if at_end else f"let i_{s} = {b}")
            names.append(f"i_{s}")
        L += [f'echo "@R {tag} {n} $&{n}"' for n in names]
        L.append("destroy all")
        self.runs += L
        self.names[tag] = names

    def op(self, tag: str, levels: dict[str, float]) -> None:
        """An operating point with the inputs at `levels` (V); the supplies' currents (A)."""
        L = [f"* run {tag}"] + self._sources({p: [(0.0, v)] for p, v in levels.items()}, {}) + ["op"]
        self._currents(tag, L, at_end=False)

    def settle_currents(self, tag: str, waves, tstop: float, tmax: float) -> None:
        """A long idle transient; the supplies' currents (A) at its end (a latch's leakage)."""
        L = [f"* run {tag}"] + self._sources(waves, {o: 1e-15 for o in self.outputs})
        # Gear: the trapezoidal rule rings in capacitor currents over steps this long (uA left at 1 ms)
        L += ["option method=gear", f"tran {num(tmax / 100)} {num(tstop)} 0 {num(tmax)}", "option method=trap"]
        self._currents(tag, L, at_end=True)

    def run(self, rundir: Path) -> dict[str, dict[str, float | None]]:
        p = spice.run(self.text(), rundir, deck_name="check.sp")
        log = (Path(rundir) / "ngspice.log").read_text(errors="replace")
        if p.returncode != 0:
            tail = " / ".join(l for l in log.splitlines()[-6:] if l.strip())
            raise RuntimeError(f"{rundir}/check.sp: ngspice exit {p.returncode}: {tail[:300]}")
        res: dict[str, dict[str, float | None]] = {t: {n: None for n in ns} for t, ns in self.names.items()}
        for m in re.finditer(r"^@R (\S+) (\S+) ?(\S*)\s*$", log, re.M):
            tag, name, val = m.groups()
            try:
                v = float(val)
            except ValueError:
                v = None
            if v is not None and abs(v) >= SENTINEL / 10:
                v = None
            if tag in res:
                res[tag][name] = v
        return res
