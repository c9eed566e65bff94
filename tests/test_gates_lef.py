"""The LEF gate (issue 11, item 2): alder.lef.check_pins passes the committed LEF against this
session's GDS and fails on damaged copies of it written to a temporary folder: a pin's port
moved off its layout shape (li1, met1, met2), a port moved onto another net's shape, a pin
removed. Each damage must be reported, and only for the macro and pin it was done to."""
from __future__ import annotations

import re

import pytest

from alder import cells, lef


def _expect() -> list[str]:
    return [c.full for c in cells.layout_cells()]


def test_committed_lef_pins_lie_on_their_layout_shapes(built):
    problems = lef.check_pins(lef.LEF_OUT.read_text(), built, _expect())
    assert problems == [], "\n".join(problems)


def test_pin_check_covers_every_signal_pin(built):
    # not vacuous: every signal pin of every macro has at least one port shape the check judges
    macros = lef.parse_macros(lef.LEF_OUT.read_text())
    assert set(macros) == set(_expect())
    for c in cells.layout_cells():
        pins = macros[c.full]["pins"]
        for p in c.pins:
            layers = {layer for layer, _ in pins[p.name]["shapes"]}
            assert layers & set(lef.CHECKED_LAYERS), (c.full, p.name, layers)


# ---- damaged copies -----------------------------------------------------------------------

def _blocks(text: str, macro: str, pin: str) -> tuple[int, int]:
    """Start and end offsets of PIN pin ... END pin inside MACRO macro."""
    m = re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.S | re.M)
    assert m, macro
    p = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text[m.start():m.end()], re.S | re.M)
    assert p, (macro, pin)
    return m.start() + p.start(), m.start() + p.end()


def _shift_layer(dx: float, dy: float, layer: str):
    """Move every port shape of the pin on `layer` by (dx, dy)."""
    def edit(block: str) -> str:
        out, cur = [], None
        for line in block.splitlines(keepends=True):
            t = line.split()
            if t[:1] == ["LAYER"]:
                cur = t[1]
            elif cur == layer and t[:1] in (["RECT"], ["POLYGON"]):
                v = [float(x) for x in t[1:-1]]
                v = [round(x + (dx if i % 2 == 0 else dy), 3) for i, x in enumerate(v)]
                line = line[:len(line) - len(line.lstrip())] + t[0] + " " + \
                    " ".join(lef._f(x) for x in v) + " ;\n"
            out.append(line)
        new = "".join(out)
        assert new != block, f"no {layer} shape to move"
        return new
    return edit


def _onto(other_shape_line: str):
    """Replace the pin's first li1 shape by a copy of another net's li1 shape."""
    def edit(block: str) -> str:
        lines = block.splitlines(keepends=True)
        i = next(k for k, l in enumerate(lines) if l.split()[:2] == ["LAYER", "li1"])
        lines[i + 1] = other_shape_line
        return "".join(lines)
    return edit


def _first_shape_line(text: str, macro: str, pin: str, layer: str) -> str:
    a, b = _blocks(text, macro, pin)
    lines = text[a:b].splitlines(keepends=True)
    i = next(k for k, l in enumerate(lines) if l.split()[:2] == ["LAYER", layer])
    return lines[i + 1]


def _damaged(tmp_path, macro: str, pin: str, edit) -> str:
    """The committed LEF with one pin block edited, written to tmp_path and read back."""
    text = lef.LEF_OUT.read_text()
    a, b = _blocks(text, macro, pin)
    dest = tmp_path / "alder_sc.lef"
    dest.write_text(text[:a] + (edit(text[a:b]) if edit else "") + text[b:])
    return dest.read_text()


INV = cells.PREFIX + "inv_1"
DAMAGE = {
    # the input pad moved 0.5 um right: off its li1 pad, partly onto the Y output column
    "li1-shift-x": (INV, "A", lambda text: _shift_layer(0.5, 0.0, "li1")),
    # the input port drawn exactly on the output's li1 shape (another net's shape)
    "li1-onto-other-net": (INV, "A", lambda text: _onto(_first_shape_line(text, INV, "Y", "li1"))),
    # a flop input's met1 strap moved 0.5 um right
    "met1-shift-x": (cells.PREFIX + "dfxtp_1", "D", lambda text: _shift_layer(0.5, 0.0, "met1")),
    # a converter's VDDL met2 strip moved 0.5 um left
    "met2-shift-x": (cells.PREFIX + "lsdcvs_1", "VDDL", lambda text: _shift_layer(-0.5, 0.0, "met2")),
    # the VPWR rail port moved 0.5 um down, off the rail
    "power-rail-shift-y": (INV, "VPWR", lambda text: _shift_layer(0.0, -0.5, "met1")),
    # a pin removed from its macro
    "pin-removed": (INV, "A", lambda text: None),
}


@pytest.mark.parametrize("case", list(DAMAGE))
def test_lef_pin_damage_fails_the_pin_check(built, tmp_path, case):
    macro, pin, make = DAMAGE[case]
    committed = lef.LEF_OUT.read_text()
    baseline = set(lef.check_pins(committed, built, _expect()))
    damaged = _damaged(tmp_path, macro, pin, make(committed))
    assert damaged != committed
    new = [p for p in lef.check_pins(damaged, built, _expect()) if p not in baseline]
    assert new, f"{case}: damaged LEF passes the pin check"
    assert all(p.startswith(f"MACRO {macro} PIN {pin}:") for p in new), new
    if case == "pin-removed":
        assert any("missing from the LEF" in p for p in new), new
    else:
        assert any("is not on its layout shape" in p for p in new), new
    if case == "li1-onto-other-net":
        assert any("it overlaps net Y" in p for p in new), new
