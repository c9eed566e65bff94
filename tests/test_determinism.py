"""Determinism and honest failure (issue 11, item 5 and the tool part of item 3).

- One thread per ngspice: a real sky130 transient whose .control block runs a probe that
  walks up /proc from its own pid to the ngspice process and prints its thread count. Through
  the shared init file (alder/spice.py) it must print 1; with the PDK's plain spinit (the same
  deck, OMP_NUM_THREADS=1 in the environment) it prints more, which shows the probe sees them.
  Every launch path of the project (alder.char.runner, design.lsdesign.bench, design.seqdesign.bench)
  is run with the probe, and no file may start ngspice any other way.
- Workers from the cores this process may use (alder.tools.cores, the affinity mask).
- A missing tool fails with one line naming it (alder.tools.require); every command the
  flow and the tests launch is listed in alder.tools.REQUIRED_TOOLS; no test is marked to
  be passed over.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alder import spice, tools  # noqa: E402
from alder.tools import ToolError, cores, require  # noqa: E402

SCANNED = ("alder", "design", "bench", "tests")   # the project's Python: library, design studies, benches, tests
MODELS = spice.pdk_spinit().parent / "sky130.lib.spice"

PROBE = '''\
import os
pid = os.getpid()
while pid > 1:
    with open(f"/proc/{pid}/comm") as f:
        comm = f.read().strip()
    if comm.startswith("ngspice"):
        print(f"THREADS {len(os.listdir(f'/proc/{pid}/task'))}", flush=True)
        break
    with open(f"/proc/{pid}/stat") as f:
        stat = f.read()
    pid = int(stat[stat.rindex(")") + 2:].split()[1])      # field 4: the parent's pid
else:
    print("THREADS none", flush=True)
'''


def probe_deck(probe: Path) -> str:
    """A 1 um sky130 inverter, tt, 2 ns transient, then the thread probe (a script file:
    ngspice expands `$` on a shell line)."""
    return f"""* thread probe: sky130 inverter, tt
.lib {MODELS} tt
XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
VDD vdd 0 1.8
VIN in 0 pulse(0 1.8 0.1n 20p 20p 0.5n 1n)
CL out 0 2f
.control
tran 1p 2n
shell {sys.executable} {probe}
quit
.endc
.end
"""


def threads_in(log: Path) -> int:
    text = log.read_text(errors="replace")
    m = re.findall(r"(?m)^THREADS (\S+)$", text)
    assert len(m) == 1, f"{log}: expected one THREADS line from the probe:\n{text[-3000:]}"
    assert m[0] != "none", f"{log}: the probe found no ngspice process above it"
    return int(m[0])


@pytest.fixture
def probe(tmp_path) -> Path:
    p = tmp_path / "probe.py"
    p.write_text(PROBE)
    return p


def test_shared_init_file_has_the_pdk_spinit_and_one_thread(tmp_path):
    p = spice.write_spiceinit(tmp_path / "run")
    text = p.read_text()
    assert p.name == ".spiceinit"
    assert text.startswith(spice.pdk_spinit().read_text())
    assert text.splitlines()[-1] == "set num_threads=1"


def test_ngspice_through_the_shared_init_file_runs_one_thread(tmp_path, probe):
    r = spice.run(probe_deck(probe), tmp_path / "run")
    assert r.returncode == 0, (tmp_path / "run" / "ngspice.log").read_text()[-3000:]
    assert threads_in(tmp_path / "run" / "ngspice.log") == 1


def test_ngspice_with_the_plain_pdk_spinit_runs_more_threads(tmp_path, probe):
    """The control: the same deck with the PDK's spinit alone, OMP_NUM_THREADS=1 in the
    environment, runs more than one thread (so the probe can see them, and the
    environment alone does not do it)."""
    require("ngspice")
    rd = tmp_path / "plain"
    rd.mkdir()
    shutil.copyfile(spice.pdk_spinit(), rd / ".spiceinit")
    (rd / "deck.sp").write_text(probe_deck(probe))
    env = spice.ngspice_env()
    assert env["OMP_NUM_THREADS"] == "1"
    with open(rd / "ngspice.log", "w") as log:
        r = subprocess.run([spice.NGSPICE, "-b", "deck.sp"], cwd=rd, stdout=log,
                           stderr=subprocess.STDOUT, env=env)
    assert r.returncode == 0, (rd / "ngspice.log").read_text()[-3000:]
    assert threads_in(rd / "ngspice.log") > 1


class _Cell:
    name = "thread_probe"


def _via_char_runner(deck: str, rundir: Path, monkeypatch) -> Path:
    from alder.char import runner
    res, seconds = runner.run_deck(deck, rundir, None, "thread probe")
    assert res == {} and seconds is not None
    return rundir / "ngspice.log"


def _via_lsdesign(deck: str, rundir: Path, monkeypatch) -> Path:
    from design.lsdesign import bench
    bench.run_deck_raw(deck, rundir)
    return rundir / "ngspice.log"


def _via_seqdesign(deck: str, rundir: Path, monkeypatch) -> Path:
    from design.seqdesign import bench
    from tech.corners import CI
    monkeypatch.setattr(bench.sim, "deck", lambda *a: deck)
    tag = "test/thread_probe"
    assert bench.run_job(_Cell(), CI[0], [], [], tag) == {}
    return bench.BUILD / "run" / tag / "ngspice.log"


@pytest.mark.parametrize("launch", [_via_char_runner, _via_lsdesign, _via_seqdesign],
                         ids=["alder.char.runner", "design.lsdesign.bench", "design.seqdesign.bench"])
def test_every_ngspice_launch_path_runs_one_thread(launch, tmp_path, probe, monkeypatch):
    log = launch(probe_deck(probe), tmp_path / "run", monkeypatch)
    assert threads_in(log) == 1


def _py_files():
    for d in SCANNED:
        yield from sorted((ROOT / d).rglob("*.py"))


def test_no_ngspice_started_outside_the_shared_helper():
    """argv lists that start ngspice, and .spiceinit files, only in alder/spice.py (and in
    this file's control run above)."""
    argv = re.compile(r"""\[\s*(?:\w+\.)?(?:NGSPICE|["']ngspice["'])\s*,""")
    init = re.compile(r"""["']\.spice""" + r"""init["']""")
    allowed = {ROOT / "alder" / "spice.py", Path(__file__).resolve()}
    bad = []
    for p in _py_files():
        if p.resolve() in allowed:
            continue
        for n, ln in enumerate(p.read_text().splitlines(), 1):
            if argv.search(ln) or init.search(ln):
                bad.append(f"{p.relative_to(ROOT)}:{n}: {ln.strip()}")
    assert not bad, "ngspice started without alder/spice.py:\n" + "\n".join(bad)


# ---- cores ----------------------------------------------------------------------------------
def test_cores_is_the_affinity_mask():
    assert cores() == len(os.sched_getaffinity(0)) >= 1


def test_cores_follows_a_narrower_affinity():
    """In a child limited to one core (as taskset does), cores() says 1."""
    one = min(os.sched_getaffinity(0))
    r = subprocess.run([sys.executable, "-c", "from alder.tools import cores; print(cores())"],
                       cwd=ROOT, capture_output=True, text=True,
                       preexec_fn=lambda: os.sched_setaffinity(0, {one}))
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "1"


def test_no_machine_core_count_in_the_project():
    needle = "os.cpu_" + "count("
    bad = [f"{p.relative_to(ROOT)}:{n}" for p in _py_files()
           for n, ln in enumerate(p.read_text().splitlines(), 1) if needle in ln]
    assert not bad, f"{needle} ignores the affinity mask; use alder.tools.cores(): " + ", ".join(bad)


# ---- tools --------------------------------------------------------------------------------
def test_require_names_the_missing_tool_in_one_line():
    with pytest.raises(ToolError) as e:
        require("ngspice", "nokit_tool_xyz", by="tests/test_determinism.py")
    msg = str(e.value)
    assert msg == "nokit_tool_xyz: not found on PATH (needed by tests/test_determinism.py)"
    assert "\n" not in msg


def test_require_accepts_tools_on_path():
    require(sys.executable)          # a command that is certainly there: no error


def test_every_required_tool_is_on_path():
    """A machine without one of them fails here, one line naming the tool."""
    require(*tools.REQUIRED_TOOLS)


def test_every_launched_command_is_a_required_tool():
    """Every literal command name at the head of an argv list in alder/, design/, bench/, tests/."""
    head = re.compile(r"""(?:run|Popen|check_output|check_call|call)\(\s*\[\s*["']([\w.+-]+)["']""")
    found = {}
    for p in _py_files():
        for n, ln in enumerate(p.read_text().splitlines(), 1):
            for cmd in head.findall(ln):
                found.setdefault(cmd, f"{p.relative_to(ROOT)}:{n}")
    assert found, "no launched command found: the pattern is broken"
    missing = {c: where for c, where in found.items() if c not in tools.REQUIRED_TOOLS}
    assert not missing, f"launched but not in alder/tools.py REQUIRED_TOOLS: {missing}"
    assert {"magic", "netgen", "klayout", "openroad", "sta", "yosys", "iverilog", "vvp"} <= set(found)


def test_no_test_is_marked_to_be_passed_over():
    """No test in tests/ may be skipped or expected to fail (the patterns are assembled here
    so that this file does not match itself)."""
    pats = ["pytest." + "skip", "skip" + "if", "x" + "fail", "pytest.mark." + "skip", "importor" + "skip"]
    bad = [f"{p.relative_to(ROOT)}:{n}: {ln.strip()}"
           for p in sorted((ROOT / "tests").glob("*.py"))
           for n, ln in enumerate(p.read_text().splitlines(), 1) if any(s in ln for s in pats)]
    assert not bad, "\n".join(bad)
