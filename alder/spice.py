"""How every ngspice process of the project is started: its init file and environment.

ngspice 45 sets its own OpenMP thread count (2) when a circuit is set up, whatever
OMP_NUM_THREADS says; only `set num_threads=1` in its init file (`.spiceinit` in the
run folder) makes it run one thread.  Measured on a sky130 inverter transient: 2 entries
in /proc/<ngspice pid>/task with the PDK's spinit alone, 1 with the line below added
(tests/test_determinism.py runs both).  The parallelism of this project is across
processes (-j), so each process runs one thread: its device evaluation order, and with it
the numbers, do not depend on how many threads the machine offers.

The deck text ngspice receives is not touched here (the characterization cache key is
the deck text).  This module imports nothing from alder.char (a leaf: alder.char.runner,
design.lsdesign, design.seqdesign, bench/ and tests/ import it).
"""
from __future__ import annotations

import os
import subprocess
import threading
from pathlib import Path

from .tools import require

NGSPICE = os.environ.get("NGSPICE", "ngspice")
THREADS_LINE = "set num_threads=1"


def pdk_spinit() -> Path:
    """The PDK's ngspice init file ($PDK_ROOT/sky130A/libs.tech/combined/spinit)."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "spinit"


def spiceinit_text() -> str:
    """The PDK's spinit followed by the one-thread setting."""
    src = pdk_spinit()
    try:
        text = src.read_text()
    except OSError as e:
        raise FileNotFoundError(f"{src}: cannot read the PDK's ngspice init file ({e.strerror}); "
                                "is PDK_ROOT set?") from None
    if not text.endswith("\n"):
        text += "\n"
    return text + "* alder/spice.py: one OpenMP thread per ngspice process\n" + THREADS_LINE + "\n"


def model_library() -> Path:
    """The PDK's combined model library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice)."""
    return pdk_spinit().with_name("sky130.lib.spice")


def model_section_text(section: str) -> str:
    """The lines that `.lib sky130.lib.spice <section>` selects, with every `.include` made
    absolute (relative to the library's folder, as ngspice resolves them there).

    Why: ngspice 45 reads every section of the library on a `.lib` call; loading an extracted
    flip-flop took 4.6 s with `.lib ... tt` and 0.37 s with this text, and its operating point
    was the same to all ten printed digits (tests/test_char_models.py compares the two)."""
    lib = model_library()
    try:
        lines = lib.read_text().splitlines()
    except OSError as e:
        raise FileNotFoundError(f"{lib}: cannot read the PDK's model library ({e.strerror}); "
                                "is PDK_ROOT set?") from None
    body, inside = [], False
    for ln in lines:
        f = ln.split()
        if f[:1] == [".lib"] and f[1:2] == [section] and len(f) == 2:
            inside = True
            continue
        if inside and f[:1] == [".endl"]:
            break
        if inside:
            if f[:1] == [".include"] and len(f) == 2:
                inc = f[1].strip("\"'")
                ln = f".include {inc if os.path.isabs(inc) else os.path.join(lib.parent, inc)}"
            body.append(ln)
    else:
        raise ValueError(f"{lib}: no section {section!r}")
    return (f"* The section {section!r} of {lib} (alder/spice.py model_section_text)\n"
            + "\n".join(body) + "\n")


def model_section(section: str, folder: Path) -> Path:
    """folder/sky130_<section>.spice holding model_section_text(section): written through a
    temporary file and a rename, and only when its text changes (parallel writers agree)."""
    text = model_section_text(section)
    path = Path(folder) / f"sky130_{section}.spice"
    try:
        if path.read_text() == text:
            return path
    except OSError:
        pass
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def write_spiceinit(rundir: Path) -> Path:
    """Write rundir/.spiceinit (PDK spinit + `set num_threads=1`); returns its path."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    p = rundir / ".spiceinit"
    p.write_text(spiceinit_text())
    return p


def ngspice_env() -> dict:
    """Environment for one ngspice process.  OMP_NUM_THREADS=1 as well (ngspice 45 ignores
    it, an OpenMP runtime it links may not); a passive wait policy so that idle OpenMP
    threads, where a build has any, do not spin: with several ngspice processes side by side
    spinning threads oversubscribed the cores and the device load time grew ~30x (measured on
    dfxtp_1: 23-43 s -> 0.8 s per 15 transients)."""
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env.setdefault("OMP_WAIT_POLICY", "passive")
    return env


def run(deck: str, rundir: Path, log_name: str = "ngspice.log",
        deck_name: str = "deck.sp") -> subprocess.CompletedProcess:
    """Run `ngspice -b deck_name` in rundir on `deck` (text, written to rundir/deck_name) with
    the one-thread init file and environment; stdout goes to rundir/log_name, then stderr is
    appended under a line `* ngspice stderr:`.  (One file for both streams interleaved them:
    ngspice's stdout is block-buffered into a file, its stderr is not, so a note such as "Note:
    Starting dynamic gmin stepping" could land inside an `echo` line and cut a result in two.)
    Returns the finished process (its returncode; the output is in the log)."""
    require(NGSPICE)
    rundir = Path(rundir)
    write_spiceinit(rundir)
    (rundir / deck_name).write_text(deck)
    err_path = rundir / f"{log_name}.stderr"
    with open(rundir / log_name, "w") as log, open(err_path, "w") as err:
        p = subprocess.run([NGSPICE, "-b", deck_name], cwd=rundir, stdout=log, stderr=err,
                           env=ngspice_env())
    err_text = err_path.read_text(errors="replace")
    err_path.unlink()
    if err_text:
        with open(rundir / log_name, "a") as log:
            log.write("\n* ngspice stderr:\n" + err_text)
    return p
