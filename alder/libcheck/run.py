"""Running the independent check: a cell's deck in its own run folder, the probes read back, and
a whole set of Liberty files over a pool of workers (one ngspice thread each, workers from
os.sched_getaffinity)."""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .bench import model_section
from .checks import Finding, Probe, plan_cell
from .libread import Cell, LibReadError, Library

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "libcheck"
NETLISTS = ROOT / "build" / "pex"


def simulate(lib: Library, cell: Cell, netlist_dir: Path = NETLISTS, runs: Path = RUNS,
             only: set[str] | None = None) -> tuple[list[Probe], dict]:
    """Plan and run one cell's deck (runs/<library>/<cell>/); the probes and the results."""
    netlist = Path(netlist_dir) / f"{cell.name}.spice"
    if not netlist.is_file():
        raise LibReadError(f"{netlist}: missing (the extracted netlist of {cell.name}; run make pex)")
    deck, probes = plan_cell(lib, cell, netlist, model_section(lib, Path(runs) / "models"), only)
    return probes, deck.run(Path(runs) / lib.name / cell.name)


def evaluate(probes: list[Probe], res: dict) -> list[Finding]:
    out: list[Finding] = []
    for p in probes:
        out += p(res)
    return out


def check(libs: list[Library], cells: set[str] | None = None, only: set[str] | None = None,
          netlist_dir: Path = NETLISTS, runs: Path = RUNS, jobs: int = 0):
    """[(library, cell, findings, seconds)] for every cell of every library (or those in `cells`)."""
    todo = []
    for lib in libs:
        missing = (cells or set()) - set(lib.cells)
        if missing:
            raise LibReadError(f"{lib.path}: no cell {', '.join(sorted(missing))}")
        todo += [(lib, c) for n, c in lib.cells.items() if not cells or n in cells]

    def job(item):
        lib, cell = item
        t0 = time.monotonic()
        probes, res = simulate(lib, cell, netlist_dir, runs, only)
        return lib, cell, evaluate(probes, res), time.monotonic() - t0

    with ThreadPoolExecutor(max_workers=max(1, jobs or len(os.sched_getaffinity(0)))) as ex:
        return list(ex.map(job, todo))
