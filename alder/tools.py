"""Thin wrappers that run the EDA tools in batch mode; the tools the project needs; the cores
it may use.  A leaf module: it imports nothing from alder."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130A = PDK_ROOT / "sky130A"
MAGICRC = SKY130A / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DRC = SKY130A / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = SKY130A / "libs.tech/netgen/sky130A_setup.tcl"
# The process's routing technology (layers, cut rules, vias; no MACRO, so no cell) that sky130A
# ships in the hd folder; read in place by OpenROAD runs. tests/test_views.py checks it holds no cell.
TECH_LEF = SKY130A / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


# Every command the flow and the tests run (name on PATH -> what needs it).  A missing one
# fails with one line naming it (require), never a skip.  tests/test_determinism.py checks
# that every command launched from alder/, design/, bench/ and tests/ is listed here.
REQUIRED_TOOLS: dict[str, str] = {
    "magic": "layout generation, DRC, extraction (alder.gds, alder.drc, alder.lvs, alder.pex)",
    "netgen": "LVS (alder.lvs, alder.block.signoff)",
    "klayout": "KLayout DRC sky130A_mr (alder.drc, alder.block.signoff)",
    "ngspice": "simulation (alder.char, design.seqdesign, alder.spice, design.lsdesign)",
    "openroad": "place and route, LEF read, scan_replace (alder.smoke, alder.block, tests)",
    "sta": "OpenSTA Liberty read and SDF (tests/test_char.py, tests/test_library_liberty.py, alder.specify_check)",
    "yosys": "Liberty read (tests/test_char.py, tests/test_library_liberty.py)",
    "iverilog": "Verilog model simulation and preprocessing (tests/test_views.py, alder.block.signoff, alder.specify_check)",
    "vvp": "Verilog model simulation (tests/test_views.py, alder.block.signoff)",
    "git": "the tracked-file check (tests/test_zz_tracked.py)",
    "setarch": "Magic R+C extraction with a fixed address layout (alder.pex, util-linux)",
}


class ToolError(RuntimeError):
    pass


def require(*tools: str, by: str = "") -> None:
    """Raise ToolError, one line naming the first missing tool, unless every tool is on PATH.
    by: what needs it (default: its REQUIRED_TOOLS entry)."""
    for t in tools:
        if shutil.which(t) is None:
            need = by or REQUIRED_TOOLS.get(os.path.basename(t), "alder")
            raise ToolError(f"{t}: not found on PATH (needed by {need})")


def cores() -> int:
    """CPU cores this process may run on (its affinity mask: taskset, cgroup cpusets), not
    the machine's count that os.cpu_count gives.  Default worker count everywhere."""
    return len(os.sched_getaffinity(0))


def run(cmd: list[str], cwd: Path, log: Path) -> str:
    """Run cmd in cwd, keep its output in log, return the output.  No time limit: a tool
    that needs a bound gets it as a count (iterations, steps) in its own script."""
    require(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise ToolError(f"{cmd[0]} failed ({p.returncode}) in {cwd}; see {log}")
    return p.stdout


def magic(script: Path, cwd: Path, log: Path) -> str:
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd, log)


# The fixed environment of a pinned Magic run (magic_pinned): no variable of the caller's.
PINNED_HOME = "/nonexistent"


def magic_pinned(script: str, cwd: Path, log: Path) -> str:
    """Run Magic on `script` (a file name in cwd) so that its heap addresses repeat from run to
    run: address randomization off (`setarch -R`) and an environment of fixed strings (PDK_ROOT,
    PATH, HOME; Magic's Tcl copies the environment onto its heap).  The caller chooses a cwd of
    fixed length and names every file relative to it.  Magic's extraction walks hash tables keyed
    by node addresses and sums floats in that order (alder/pex.py), so this is what makes its
    output repeat; on another build of Magic, another libc or kernel it may differ."""
    require("setarch", "magic")
    exe = shutil.which("magic")
    env = {"PDK_ROOT": str(PDK_ROOT), "HOME": PINNED_HOME,
           "PATH": os.pathsep.join([os.path.dirname(exe), "/usr/bin", "/bin"])}
    cmd = ["setarch", "-R", exe, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script]
    p = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise ToolError(f"magic (pinned: setarch -R) failed ({p.returncode}) in {cwd}; see {log}")
    return p.stdout


def write_atomic(path: Path, text: str) -> None:
    """Write text to path through a temporary file and a rename."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
