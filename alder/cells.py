"""Cell descriptions: cells/<name>/cell.toml plus the files next to it."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
BUILD = ROOT / "build"
PREFIX = "alder_sc__"
KIT_SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")   # in the kit's CDL port order


class CellError(Exception):
    """A cell source is missing or malformed (the message names the file)."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    description: str
    kind: str            # comb | tie | welltap | spacer | levelshifter | seq
    generator: str       # magic | lclayout
    sites: int
    pins: tuple[Pin, ...] = field(default_factory=tuple)
    supplies: tuple[str, ...] = ("VPWR", "VGND", "VPB", "VNB")
    layout_hold: str = ""  # non-empty: the layout source is out of date with the netlist (why)

    @property
    def full(self) -> str:
        return PREFIX + self.name

    @property
    def folder(self) -> Path:
        return CELLS_DIR / self.name

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.full}.cdl"

    @property
    def magic_tcl(self) -> Path:
        return self.folder / f"{self.full}.tcl"

    @property
    def inputs(self) -> list[Pin]:
        return [p for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[Pin]:
        return [p for p in self.pins if p.direction == "output"]

    @property
    def has_layout(self) -> bool:
        """A layout source exists for the selected generator and is not on hold."""
        if self.layout_hold:
            return False
        if self.generator == "magic":
            return self.magic_tcl.is_file()
        return (self.folder / "lclayout").is_dir()

    @property
    def physical_only(self) -> bool:
        return self.kind in ("welltap", "spacer")

    @property
    def cdl_ports(self) -> list[str]:
        """The library's .SUBCKT port order, the one a netlist that calls the cell by position
        relies on. It is the kit's convention (sky130_fd_sc_hd's CDL, e.g. "CLK D SCD SCE VGND
        VNB VPB VPWR Q"): signal inputs by name, the kit's four supplies VGND VNB VPB VPWR, the
        cell's other supplies (VDDL) in cell.toml's order, outputs by name."""
        kit = [s for s in KIT_SUPPLIES if s in self.supplies]
        return (sorted(p.name for p in self.inputs) + kit
                + [s for s in self.supplies if s not in KIT_SUPPLIES]
                + sorted(p.name for p in self.outputs))


_VALID_KIND = {"comb", "tie", "welltap", "spacer", "levelshifter", "seq"}
_VALID_GEN = {"magic", "lclayout"}


def load_cell(name: str) -> Cell:
    path = CELLS_DIR / name / "cell.toml"
    if not path.is_file():
        raise CellError(f"{path}: no such cell description")
    try:
        d = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"{path}: {e}") from None
    for key in ("name", "description", "kind", "generator", "sites"):
        if key not in d:
            raise CellError(f"{path}: missing key '{key}'")
    if d["name"] != name:
        raise CellError(f"{path}: name '{d['name']}' does not match its folder '{name}'")
    if d["kind"] not in _VALID_KIND:
        raise CellError(f"{path}: kind '{d['kind']}' not one of {sorted(_VALID_KIND)}")
    if d["generator"] not in _VALID_GEN:
        raise CellError(f"{path}: generator '{d['generator']}' not one of {sorted(_VALID_GEN)}")
    if not isinstance(d["sites"], int) or d["sites"] < 1:
        raise CellError(f"{path}: sites must be a positive integer")
    pins = []
    for p in d.get("pins", []):
        if p.get("direction") not in ("input", "output"):
            raise CellError(f"{path}: pin {p.get('name')!r} has bad direction {p.get('direction')!r}")
        pins.append(Pin(p["name"], p["direction"], p.get("function", "")))
    supplies = tuple(d.get("supplies", ["VPWR", "VGND", "VPB", "VNB"]))
    return Cell(name, d["description"], d["kind"], d["generator"], d["sites"], tuple(pins), supplies,
                str(d.get("layout_hold", "")))


def thresholds(cell: Cell) -> dict:
    """cell.toml [thresholds]: {device: {vt, reason}} for the devices off the default threshold."""
    return tomllib.loads((cell.folder / "cell.toml").read_text()).get("thresholds", {})


def all_cells() -> list[Cell]:
    names = sorted(p.parent.name for p in CELLS_DIR.glob("*/cell.toml"))
    return [load_cell(n) for n in names]


def layout_cells() -> list[Cell]:
    """Cells with a layout source: the ones the layout/sign-off/view flow builds."""
    return [c for c in all_cells() if c.has_layout]


def pending_cells() -> list[Cell]:
    """Cells described (netlist, cell.toml) but without a layout source yet."""
    return [c for c in all_cells() if not c.has_layout]


def cell_names() -> list[str]:
    return [c.name for c in layout_cells()]
