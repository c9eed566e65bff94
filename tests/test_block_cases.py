"""The block's sign-off on a damaged copy of the project (issue 30, ../shared/cases/c-06-block-signoff).

A copy of the project (every file of this checkout that git does not ignore) gets the case's patch
(git apply); in the copy the project's own commands build the cells' GDS, place and route the
block and sign it off (route, merged GDS, wells, DRC, LVS). The damaged copy must fail in DRC or
LVS with the sign-off exiting 1; the same commands on an undamaged copy must pass (exit 0, no
fault), so the failure is the damage's and not the harness's. The copies run with this
checkout's .venv python; each builds its own build/ (nothing is shared with this checkout's).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alder.tools import cores
from casecopy import case, project_copy

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_STEPS = ["route", "gds", "wells", "drc", "lvs"]


def _sh(cmd: list[str], cwd: Path, log: Path) -> int:
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH",)}
    env["PYTHONHASHSEED"] = "0"
    with log.open("w") as f:
        return subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode


def block_signoff(copy: Path) -> dict:
    """The project's commands in the copy: cells' GDS, block flow, sign-off. Exit codes and faults."""
    py = sys.executable
    logs = copy / "build" / "case-logs"
    logs.mkdir(parents=True, exist_ok=True)
    out = {"gds": _sh([py, "-m", "alder.gds"], copy, logs / "gds.log")}
    out["flow"] = _sh([py, "-m", "alder.block.flow", "--threads", "2"], copy, logs / "flow.log")
    out["signoff"] = _sh([py, "-m", "alder.block.signoff", *SIGNOFF_STEPS], copy, logs / "signoff.log")
    sign = copy / "build" / "block" / "signoff"
    out["faults"] = {s: json.loads((sign / f"{s}.json").read_text())["faults"] if (sign / f"{s}.json").is_file()
                     else ["no result"] for s in SIGNOFF_STEPS}
    out["log"] = (logs / "signoff.log").read_text()
    return out


@pytest.fixture(scope="module")
def c06(tmp_path_factory):
    patch = case("c-06-block-signoff") / "damage.patch"
    if not patch.is_file():
        raise FileNotFoundError(f"{patch}: missing")
    copies = [project_copy(tmp_path_factory.mktemp("c06_damaged"), [patch]),
              project_copy(tmp_path_factory.mktemp("c06_undamaged"), [])]
    # the two copies side by side (their tools are mostly single-threaded), on the cores we may use
    with ThreadPoolExecutor(max(1, min(2, cores()))) as ex:
        damaged, clean = ex.map(block_signoff, copies)
    return damaged, clean


def test_c06_undamaged_copy_signs_off(c06):
    _, clean = c06
    assert clean["gds"] == 0 and clean["flow"] == 0
    assert {k: v for k, v in clean["faults"].items() if v} == {}, clean["log"][-2000:]
    assert clean["signoff"] == 0


def test_c06_damaged_copy_fails_in_drc_or_lvs(c06):
    """The LEF hides the cells' met1 from the router: only the merged GDS's DRC and LVS can see it."""
    damaged, _ = c06
    assert damaged["gds"] == 0
    assert damaged["faults"]["drc"] or damaged["faults"]["lvs"], damaged["faults"]
    assert damaged["signoff"] == 1
    assert "alder.block.signoff: FAIL drc" in damaged["log"] or "alder.block.signoff: FAIL lvs" in damaged["log"]
