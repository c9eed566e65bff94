"""Shared fixtures: build the library once per test session (layout, DRC, LVS, LEF)."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tech"))


@pytest.fixture(scope="session", autouse=True)
def tools_on_path():
    """Every tool the tests run must be there: a missing one errors every test with one line
    naming it (alder.tools.require), never a skip."""
    from alder.tools import REQUIRED_TOOLS, require
    require(*REQUIRED_TOOLS)


@pytest.fixture(scope="session")
def built():
    """Generate every cell's GDS from its sources (fresh, in build/)."""
    from alder import gds
    assert gds.main([]) == 0
    return ROOT / "build" / "gds"


@pytest.fixture(scope="session")
def drc_results(built):
    from alder import cells, drc
    from alder.tools import cores
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(cores()) as ex:
        res = list(ex.map(drc.check_cell, cells.cell_names()))
    return {r["cell"]: r for r in res}


@pytest.fixture(scope="session")
def lvs_results(built):
    from alder import cells, lvs
    from alder.tools import cores
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(cores()) as ex:
        return dict(zip(cells.cell_names(), ex.map(lvs.check_cell, cells.cell_names())))
