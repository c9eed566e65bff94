"""What every kind of characterization job shares: the simulation point, the table axes, the
supplies of a cell at a corner, and the circuit half of an ngspice deck.

Layer 2 of alder.char (spec -> common -> comb / seq -> engine; runner and liberty beside):
imports only spec.py, alder.spice and tech.corners.

Thresholds: delays are measured 50% input to 50% output (of each pin's own supply swing);
transitions (slews) between 20% and 80% of the swing, both for the table indices
(input_net_transition) and for rise/fall_transition.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from alder import spice
from tech.corners import Corner

from .spec import ROOT, CellSpec

# Supplies whose charge is the cell's energy (internal power): VPB too, the n-well tied to VPWR in
# every placement: the drain-to-well junctions of the pfets draw their charge through it (issue 35:
# sdfxtp_1 D fall_power at tt 0.0148 pJ from VPWR alone, 0.0173 pJ with VPB; inv_1 A->Y fall -0.0016
# vs -0.0009 pJ).  VGND and VNB are at 0 V and carry no energy.
ENERGY_SUPPLIES = ("VPWR", "VPB", "VDDL")
SLEW_LO, SLEW_HI = 0.2, 0.8            # slew thresholds (fraction of swing)
SLEW_SPAN = SLEW_HI - SLEW_LO          # full ramp = slew / 0.6
DELAY_TH = 0.5

# Input transition index (ns, 20-80): the kit's geometric 7-point axis.
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
MIN_LOAD = 0.0005            # pF, first point of every load axis
LOAD_PER_UM = 0.19           # pF of max load per um of (weaker-side) output drive width: the kit's
                             # tt max_capacitance per um of the same measure is 0.14-0.19 (inv_1
                             # 0.181 pF on 0.975 um, inv_4 0.563 on 3.9); the axis covers the largest
BUILD = ROOT / "build" / "char"
MODELS_DIR = ROOT / "build" / "spice"   # the PDK's model sections as flat files (alder.spice)


class SimError(Exception):
    pass


@dataclass
class Point:
    """One simulation point.  kind: comb | leak | seq."""
    kind: str
    pid: str                        # unique id inside the job
    arc: str = ""                   # human readable (for errors)
    pin: str = ""                   # switching input
    out: str = ""                   # observed output
    side: dict = field(default_factory=dict)   # other inputs: 0/1
    out_first: str = "rise"         # output edge caused by the input rising
    slew: float = 0.0               # ns, 20-80
    load: float = 0.0               # pF
    settle: float = 1.0             # multiplier on the estimated settling time
    extra: dict = field(default_factory=dict)


@dataclass
class Settings:
    grid: int = 7                          # 7 (full) or fewer (tests): subset of the axes
    slews: list[float] = field(default_factory=lambda: list(SLEWS))
    loads: dict[str, list[float]] | None = None   # per-output override (validation)
    jobs: int = 0                          # 0 = every core this process may use (tools.cores)
    cache: bool = True
    seq: dict = field(default_factory=dict)  # options of the sequential engine
    build: Path = BUILD                    # run folders, cache and timing log

    def axis(self, full: list[float]) -> list[float]:
        n = len(full)
        if self.grid >= n:
            return list(full)
        idx = sorted({round(k * (n - 1) / (self.grid - 1)) for k in range(self.grid)})
        return [full[i] for i in idx]

    def key(self) -> dict:
        return {"grid": self.grid, "slews": self.slews, "loads": self.loads, "seq": self.seq}


def max_load(cell: CellSpec, out: str) -> float:
    """The largest load of an output's tables (its max_capacitance, pF): LOAD_PER_UM per um
    of the output's drive width (CellSpec.drive_width, the weaker side)."""
    return round(LOAD_PER_UM * cell.drive_width(out), 4)


def load_axis(cell: CellSpec, out: str, st: Settings) -> list[float]:
    """Seven loads, geometric from MIN_LOAD to max_load (or the Settings override)."""
    if st.loads and st.loads.get(out):
        return st.axis(st.loads[out])
    mx = max_load(cell, out)
    r = (mx / MIN_LOAD) ** (1 / 6)
    return st.axis([round(MIN_LOAD * r ** k, 7) for k in range(7)])


def supply_voltages(cell: CellSpec, corner: Corner) -> dict[str, float]:
    v = {"VPWR": corner.vddh, "VPB": corner.vddh, "VGND": 0.0, "VNB": 0.0, "VDDL": corner.vddl}
    return {k: v[k] for k in cell.supplies}


def pin_swing(cell: CellSpec, corner: Corner, pin: str) -> float:
    return supply_voltages(cell, corner).get(cell.pin(pin).related_power, corner.vddh)


def fmt(x: float) -> str:
    """A number as ngspice is given it (6 significant digits)."""
    return f"{x:.6g}"


def settle_time(cell: CellSpec, corner: Corner, p: Point) -> float:
    """Generous estimate (s) of the output settling time after an input edge."""
    slow = {"ss": 1.8, "sf": 1.4, "fs": 1.4, "tt": 1.0, "ff": 0.8}[corner.proc]
    slow *= (1.8 / corner.vddh) ** 2 * (1.3 if corner.temp > 80 else 1.0)
    r = 6e3 / cell.drive_width(p.out) * slow
    t = 8 * r * p.load * 1e-12 + 0.5e-9 * slow
    if cell.dual_supply:
        t += 3e-9 * slow * (0.9 / max(corner.vddl, 0.5)) ** 3
    return p.settle * t


def model_line(corner: Corner) -> str:
    """The corner's model section as a flat include (alder.spice.model_section: the lines the
    combined library's `.lib <section>` selects, 0.4 s to load instead of 4.6 s)."""
    return f".include {spice.model_section(corner.section, MODELS_DIR)}"


def circuit(cell: CellSpec, corner: Corner) -> list[str]:
    """The circuit half of a deck: models, the cell, supplies, one source per input (PWL for
    flip-flops, a pulse otherwise, re-programmed with `alter`), a load per output."""
    sv = supply_voltages(cell, corner)
    L = [f"* alder char: {cell.name} @ {corner.name}",
         model_line(corner),
         f".include {cell.netlist}" if cell.netlist.stat().st_size < 2_000_000 else cell.netlist_text,
         f".temp {corner.temp:g}",
         ".options klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15"]
    for s, v in sv.items():
        L.append(f"VS_{s} {s} 0 {fmt(v)}")
    for p in cell.inputs:
        L.append(f"VIN_{p.name} {p.name} 0 " + ("pwl(0 0 1 0)" if cell.seq else "pulse(0 0 0 1p 1p 1 2)"))
    for p in cell.outputs:
        L.append(f"CL_{p.name} {p.name} 0 1f")
    L.append(f"XDUT {' '.join(cell.ports)} {cell.subckt}")
    return L


def deck(cell: CellSpec, corner: Corner, controls: list[str], extra: list[str] | None = None) -> str:
    """A whole deck: the circuit (plus `extra` circuit lines, e.g. a saved state's .ic), then
    the control lines of the job's points."""
    L = circuit(cell, corner) + (extra or [])
    L += [".control", "set noaskquit", "set noprintscale"]
    L += controls
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L)


def dc_source(cell: CellSpec, corner: Corner, pin: str, val: int) -> str:
    """alter line holding input `pin` at logic value `val`."""
    v = pin_swing(cell, corner, pin) * val
    if cell.seq:
        return f"alter @VIN_{pin}[pwl] = [ 0 {fmt(v)} 1 {fmt(v)} ]"
    return f"alter @VIN_{pin}[pulse] = [ {fmt(v)} {fmt(v)} 0 1p 1p 1 2 ]"


def echo(pid: str, names: list[str]) -> list[str]:
    """Control lines printing `@R <pid> <name> <value>` for each vector (the runner parses them)."""
    return [f'echo "@R {pid} {n} $&{n}"' for n in names]
