"""A repeated build gives the same extracted netlists, byte for byte (issue 31).

Magic's R+C extraction writes its capacitors in hash order over node addresses and forms sums
in that order, so before issue 31 two extractions of one GDS differed in capacitor order and,
now and then, in the last written digit of a capacitor; ngspice turned that into up to 0.4 % in
internal-energy entries (reports/reproducibility.md, bench/repro.py).  alder.pex runs Magic
pinned (tools.magic_pinned) and writes the netlist in canonical order (canonical_netlist).
The Liberty side, regenerated files equal to the committed ones as written, is in
tests/test_library_liberty.py (test_fresh_ci_build_equals_the_committed_file).

CI cost: nine extractions of three flip-flops (about 10 s on 2 cores); no simulation.
"""
from __future__ import annotations

import random
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from alder import cells, pex
from alder.gds import GDS_DIR

ROOT = Path(__file__).resolve().parent.parent
# the two cells whose capacitor values changed between unpinned runs (dfxtp_1 a_39_66.n4-VNB
# 0.31455f / 0.31456f, sedfxtp_1 a_229_66.n1-VNB 1.07438f / 1.07439f) and the cell
REPEAT_CELLS = ["dfxtp_1", "sedfxtp_1", "lssdfxtp_1"]
REPEATS = 3


def _extracted(name: str) -> Path:
    p = pex.PEX_DIR / f"alder_sc__{name}.spice"
    assert p.is_file(), f"{p} missing: run make pex"
    return p


def _scrambled(text: str, seed: int) -> str:
    """The same elements in another order, renumbered, every R and C with its terminals swapped."""
    rng = random.Random(seed)
    lines = text.splitlines()
    a = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    b = next(i for i, l in enumerate(lines) if l.lower().startswith(".ends"))
    body = lines[a + 1:b]
    rng.shuffle(body)
    out = []
    for k, l in enumerate(body):
        t = l.split()
        if t[0][0] in "RC":
            t[1], t[2] = t[2], t[1]
        out.append(" ".join([f"{t[0][0]}{1000 + 7 * k}"] + t[1:]))
    return "\n".join(lines[:a + 1] + out + lines[b:]) + "\n"


def test_canonical_netlist_ignores_order_numbering_and_terminal_swaps():
    text = _extracted("lssdfxtp_1").read_text()
    ref = pex.canonical_netlist(text)
    for seed in range(3):
        s = _scrambled(text, seed)
        assert s != text
        assert pex.canonical_netlist(s) == ref


def _edit(text: str, prefix: str, fn) -> str:
    """text with the first element line starting with `prefix` changed by fn(tokens)."""
    lines = text.splitlines()
    i = next(i for i, l in enumerate(lines) if l.startswith(prefix))
    lines[i] = fn(lines[i].split())
    return "\n".join(lines) + "\n"


def test_canonical_netlist_keeps_every_difference():
    """A capacitor one unit larger in its last digit, a terminal moved to another node, a device
    with drain and source exchanged, an element removed or doubled: each gives another text."""
    text = _extracted("dfxtp_1").read_text()
    ref = pex.canonical_netlist(text)

    def cap_up(t):
        v = float(t[3].rstrip("f")) + 1e-5
        return " ".join(t[:3] + [f"{v:.5f}".rstrip("0").rstrip(".") + "f"])

    lines = text.splitlines()
    c0 = next(l for l in lines if l.startswith("C"))
    damaged = {
        "capacitor +1e-5 fF": _edit(text, "C", cap_up),
        "resistor terminal on another node": _edit(text, "R", lambda t: " ".join(t[:2] + ["VGND"] + t[3:])),
        "device drain and source exchanged": _edit(text, "X", lambda t: " ".join([t[0], t[3], t[2], t[1]] + t[4:])),
        "capacitor removed": text.replace(c0 + "\n", "", 1),
        "capacitor doubled": text.replace(c0 + "\n", c0 + "\n" + c0.replace("C", "C9999", 1) + "\n", 1),
    }
    for what, d in damaged.items():
        assert d != text, what
        assert pex.canonical_netlist(d) != ref, what


def test_canonical_netlist_keeps_comments():
    """Magic marks a capacitor to a floating well with an inline `$ **FLOATING` (the kit's lsbuf,
    bench/converters.py); such a comment stays on its element, and comment lines inside the
    subcircuit are kept (first, sorted), whatever the order they came in."""
    a = ("* header\n.subckt x A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
         "* a note\nR0 A A.t0 12.5\nC0 w_n38_261# VNB 0.28526f $ **FLOATING\nC1 A Y 0.1f\n.ends\n")
    b = ("* header\n.subckt x A Y\nC7 Y A 0.1f\nR3 A.t0 A 12.5\n* a note\nC9 VNB w_n38_261# 0.28526f $ **FLOATING\n"
         "X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    ca = pex.canonical_netlist(a)
    assert ca == pex.canonical_netlist(b)
    assert "C1 VNB w_n38_261# 0.28526f $ **FLOATING" in ca.splitlines()
    assert ca.splitlines()[2] == "* a note"
    assert pex.canonical_netlist(a.replace(" $ **FLOATING", "")) != ca


@pytest.mark.parametrize("bad, said", [
    ("* no subcircuit\nC0 a b 1f\n", "expected one .subckt"),
    (".subckt x a\nV1 a 0 1\n.ends\n", "unexpected line"),
    (".subckt x a\nR0 a b\n.ends\n", "two terminals and a value"),
    (".subckt x a\n+ a b\n.ends\n", "continuation line"),
    ("C0 a b 1f\n.subckt x a\n.ends\n", "outside the subcircuit"),
])
def test_canonical_netlist_names_the_file_and_the_problem(bad, said):
    with pytest.raises(pex.NetlistError) as e:
        pex.canonical_netlist(bad, "damaged.spice")
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("damaged.spice") and said in msg, msg


def test_every_extracted_netlist_is_in_canonical_order():
    """What the characterizer reads (build/pex, from make pex) is the canonical text."""
    names = [c.name for c in cells.layout_cells() if not c.physical_only]
    for n in names:
        t = _extracted(n).read_text()
        assert pex.canonical_netlist(t) == t, n


def test_extraction_repeats_byte_for_byte(tmp_path):
    """Each of REPEAT_CELLS extracted REPEATS times at once, from work folders of different
    path lengths: Magic's own netlists and the canonical ones are byte-identical, and equal to
    build/pex (made by `make pex` in the checkout's own folder)."""
    jobs = [(n, k) for n in REPEAT_CELLS for k in range(REPEATS)]

    def one(job):
        n, k = job
        c = cells.load_cell(n)
        work = tmp_path / ("w" + "x" * (11 * k)) / n
        out = tmp_path / f"out{k}" / f"{c.full}.spice"
        pex.rc_recipe(GDS_DIR / f"{c.full}.gds", c.full, work, out)
        return (work / f"{c.full}.spice").read_bytes(), out.read_bytes()

    with ThreadPoolExecutor(len(jobs)) as ex:
        got = dict(zip(jobs, ex.map(one, jobs)))
    for n in REPEAT_CELLS:
        raws = {got[(n, k)][0] for k in range(REPEATS)}
        outs = {got[(n, k)][1] for k in range(REPEATS)}
        assert len(raws) == 1, f"{n}: Magic wrote {len(raws)} different netlists in {REPEATS} runs"
        assert len(outs) == 1, n
        assert outs == {_extracted(n).read_bytes()}, f"{n}: differs from build/pex"


def test_extraction_cleans_up_and_names_a_bad_gds(tmp_path, monkeypatch):
    """The pinned folder is removed after each run, also when Magic fails; a missing, empty or
    wrong GDS gives one line naming the file, and no netlist."""
    pin = tmp_path / "pin"
    pin.mkdir()
    monkeypatch.setattr(pex, "PINNED_DIR", str(pin))
    c = cells.load_cell("inv_1")
    pex.rc_recipe(GDS_DIR / f"{c.full}.gds", c.full, tmp_path / "w", tmp_path / "o.spice")
    assert (tmp_path / "o.spice").is_file()
    (tmp_path / "empty.gds").write_bytes(b"")
    bad = {"missing": tmp_path / "missing.gds", "empty": tmp_path / "empty.gds",
           "another cell's": GDS_DIR / "alder_sc__inv_2.gds"}
    for k, (what, gds) in enumerate(bad.items()):
        out = tmp_path / f"bad{k}.spice"
        with pytest.raises(RuntimeError) as e:
            pex.rc_recipe(gds, c.full, tmp_path / f"wb{k}", out)
        msg = str(e.value)
        assert "\n" not in msg and (str(gds) in msg or c.full in msg), (what, msg)
        assert not out.exists(), what
    assert not list(pin.iterdir())
