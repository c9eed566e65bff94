"""Thin wrappers that run the EDA tools in batch mode."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130A = PDK_ROOT / "sky130A"
MAGICRC = SKY130A / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DRC = SKY130A / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = SKY130A / "libs.tech/netgen/sky130A_setup.tcl"


class ToolError(RuntimeError):
    pass


def run(cmd: list[str], cwd: Path, log: Path, timeout: int = 1800) -> str:
    """Run cmd in cwd, keep its output in log, return the output."""
    cwd.mkdir(parents=True, exist_ok=True)
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=timeout)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise ToolError(f"{cmd[0]} failed ({p.returncode}) in {cwd}; see {log}")
    return p.stdout


def magic(script: Path, cwd: Path, log: Path) -> str:
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd, log)


def write_atomic(path: Path, text: str) -> None:
    """Write text to path through a temporary file and a rename."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
