"""Library views: LEF (OpenROAD, pin access, sizes), CDL, Verilog, and input errors."""
from __future__ import annotations

import re
import subprocess

import pytest

from alder import cells, lef, views
from alder.gds import T
from alder.tools import TECH_LEF, require



@pytest.fixture(scope="session")
def fresh_lef(lvs_results):
    """LEF regenerated from this session's GDS and extraction."""
    return lef.library_lef(cells.layout_cells())


def test_committed_views_are_current(fresh_lef):
    assert fresh_lef == lef.LEF_OUT.read_text(), "lef/alder_sc.lef is stale: run make"
    cl = cells.layout_cells()
    assert views.library_cdl(cl) == views.CDL_OUT.read_text(), "cdl stale: run make"
    assert views.library_verilog(cl) == views.V_OUT.read_text(), "verilog stale: run make"


def test_tech_lef_is_process_technology_only():
    # the PDK file the OpenROAD runs read beside our LEF: layers, vias, sites; never a kit cell
    text = TECH_LEF.read_text()
    assert "LAYER met1" in text and "VIA " in text
    assert not re.search(r"^\s*MACRO\s", text, re.M)


def test_openroad_reads_lef_without_warnings(tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {TECH_LEF}\nread_lef {lef.LEF_OUT}\n"
                      "puts \"MASTERS [llength [[lindex [[ord::get_db] getLibs] 1] getMasters]]\"\nexit\n")
    require("openroad")
    out = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True,
                         text=True).stdout
    ours = out.split(str(lef.LEF_OUT))[-1]
    assert "WARNING" not in ours and "ERROR" not in ours, ours
    assert f"MASTERS {len(cells.layout_cells())}" in out


def _macros(text):
    return dict(re.findall(r"MACRO (\S+)\n(.*?)END \1\n", text, re.S))


def test_macro_sizes_and_classes():
    m = _macros(lef.LEF_OUT.read_text())
    assert set(m) == {c.full for c in cells.layout_cells()}
    for name, body in m.items():
        w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
        assert h == T.ROW_HEIGHT
        assert abs(w / T.SITE_WIDTH - round(w / T.SITE_WIDTH)) < 1e-9, name
        assert "SYMMETRY X Y" in body and f"SITE {T.SITE_NAME}" in body
    assert "CLASS CORE WELLTAP" in m["alder_sc__tap_1"]
    assert "CLASS CORE SPACER" in m["alder_sc__fill_1"]


def _pin_rects(body, pin, layer="li1"):
    """RECTs and POLYGONs of one pin on one layer."""
    blk = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", body, re.S).group(1)
    rects, polys, cur = [], [], None
    for line in blk.splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            cur = t[1]
        elif cur == layer and t[:1] == ["RECT"]:
            rects.append(tuple(map(float, t[1:5])))
        elif cur == layer and t[:1] == ["POLYGON"]:
            polys.append(list(map(float, t[1:-1])))
    return rects, polys


def _inside(pt, poly):
    x, y = pt; n = len(poly) // 2; c = False
    for i in range(n):
        x1, y1, x2, y2 = poly[2 * i], poly[2 * i + 1], poly[2 * ((i + 1) % n)], poly[2 * ((i + 1) % n) + 1]
        if (y1 > y) != (y2 > y) and x < (x2 - x1) * (y - y1) / (y2 - y1) + x1:
            c = not c
    return c


def _obs_met1(body):
    """met1 OBS shapes of a macro as gdstk polygons."""
    import gdstk
    m = re.search(r"  OBS\n(.*?)  END\n", body, re.S)
    out = []
    if not m:
        return out
    layer = None
    for line in m.group(1).splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif layer == "met1" and t[:1] == ["RECT"]:
            x0, y0, x1, y1 = map(float, t[1:5])
            out.append(gdstk.rectangle((x0, y0), (x1, y1)))
        elif layer == "met1" and t[:1] == ["POLYGON"]:
            v = list(map(float, t[1:-1]))
            out.append(gdstk.Polygon(list(zip(v[::2], v[1::2]))))
    return out


def landing_clear(x, y, obs) -> bool:
    """A met1 landing pad on an mcon at (x, y) (0.03/0.06 enclosure, either
    orientation) keeps met1 spacing 0.14 from every OBS met1 shape."""
    import gdstk
    if not obs:
        return True
    for ex, ey in ((0.115, 0.145), (0.145, 0.115)):
        pad = gdstk.rectangle((x - ex, y - ey), (x + ex, y + ey))
        grown = gdstk.offset(pad, 0.14 - 1e-4, join="miter")
        if not gdstk.boolean(grown, obs, "and"):
            return True
    return False


def access_points(body, pin, width):
    """Track crossings where a whole mcon lands inside the pin's li1 shapes and
    its met1 landing pad clears the cell's other met1 (OBS)."""
    obs = _obs_met1(body)
    return [p for p in _li_points(body, pin, width) if landing_clear(*p, obs)]


def _li_points(body, pin, width):
    """Track crossings where a whole mcon lands inside the pin's li1 shapes."""
    rects, polys = _pin_rects(body, pin)
    h = T.MCON / 2
    pts = []
    x = T.M1_TRACK_X0
    while x < width:
        for y in T.PIN_ACCESS_Y:
            corners = [(x - h, y - h), (x + h, y - h), (x + h, y + h), (x - h, y + h)]
            for x0, y0, x1, y1 in rects:
                if all(x0 - 1e-9 <= cx <= x1 + 1e-9 and y0 - 1e-9 <= cy <= y1 + 1e-9 for cx, cy in corners):
                    pts.append((x, y))
            for p in polys:
                shrunk = [(cx + (1e-4 if cx < x else -1e-4), cy + (1e-4 if cy < y else -1e-4)) for cx, cy in corners]
                if all(_inside(c, p) for c in shrunk):
                    pts.append((x, y))
        x = round(x + T.M1_TRACK_PITCH_X, 3)
    return pts


@pytest.mark.parametrize("name", [c.name for c in cells.layout_cells() if c.pins])
def test_every_signal_pin_has_an_access_point(name):
    c = cells.load_cell(name)
    body = _macros(lef.LEF_OUT.read_text())[c.full]
    for p in c.pins:
        assert access_points(body, p.name, c.sites * T.SITE_WIDTH), f"{c.full}/{p.name}: no access point"


def test_access_check_can_fail():
    body = "PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0.30 1.40 0.47 1.75 ;\n    END\n  END A\n"
    assert access_points(body, "A", 1.44) == []   # 0.17 wide but off the x = 0.24 track
    on = "PIN A\n    PORT\n      LAYER li1 ;\n        RECT 0.155 1.58 0.325 1.75 ;\n    END\n  END A\n"
    assert access_points(on, "A", 1.44) == [(0.24, 1.665)]
    blocked = on + "  OBS\n    LAYER met1 ;\n      RECT 0.0 1.40 1.0 1.50 ;\n  END\n"
    assert access_points(blocked, "A", 1.44) == []  # met1 pad would sit 0.06 from OBS met1


SIM = r"""
`timescale 1ns/1ps
module tb;
  reg a; wire y1, y2, y4, x2, x4, hi, lo;
  alder_sc__inv_1 i1(.A(a), .Y(y1)); alder_sc__inv_2 i2(.A(a), .Y(y2)); alder_sc__inv_4 i4(.A(a), .Y(y4));
  alder_sc__buf_2 b2(.A(a), .X(x2)); alder_sc__buf_4 b4(.A(a), .X(x4));
  alder_sc__conb_1 t(.HI(hi), .LO(lo));
  alder_sc__tap_1 tp(); alder_sc__fill_1 f1(); alder_sc__fill_2 f2(); alder_sc__fill_4 f4();
  initial begin
    a = 0; #1 $display("R %b%b%b%b%b%b%b", y1, y2, y4, x2, x4, hi, lo);
    a = 1; #1 $display("R %b%b%b%b%b%b%b", y1, y2, y4, x2, x4, hi, lo);
    $finish;
  end
endmodule
"""

SIM_PWR = r"""
`timescale 1ns/1ps
module tb;
  reg a, vpwr; wire y; wire vp = vpwr; wire vg = 1'b0;
  alder_sc__inv_1 i1(.A(a), .Y(y), .VPWR(vp), .VGND(vg), .VPB(vp), .VNB(vg));
  initial begin
    a = 0; vpwr = 1; #1 $display("R %b", y);
    vpwr = 0; #1 $display("R %b", y);
    $finish;
  end
endmodule
"""


def _sim(tmp_path, tb, *defs):
    (tmp_path / "tb.v").write_text(tb)
    require("iverilog", "vvp")
    subprocess.run(["iverilog", *defs, "-o", str(tmp_path / "a.out"), str(views.V_OUT), str(tmp_path / "tb.v")],
                   check=True, capture_output=True)
    out = subprocess.run(["vvp", str(tmp_path / "a.out")], capture_output=True, text=True).stdout
    return re.findall(r"R (\S+)", out)


def test_verilog_functional_model(tmp_path):
    assert _sim(tmp_path, SIM) == ["1110010", "0001110"]


def test_verilog_power_aware_model(tmp_path):
    assert _sim(tmp_path, SIM_PWR, "-DUSE_POWER_PINS") == ["1", "x"]


def test_bad_cell_description_names_the_file(tmp_path, monkeypatch):
    d = tmp_path / "cells" / "bad_1"
    d.mkdir(parents=True)
    (d / "cell.toml").write_text('name = "bad_1"\ndescription = "x"\nkind = "comb"\ngenerator = "magic"\nsites = 0\n')
    monkeypatch.setattr(cells, "CELLS_DIR", tmp_path / "cells")
    with pytest.raises(cells.CellError, match=r"bad_1/cell.toml: sites must be a positive integer"):
        cells.load_cell("bad_1")
    (d / "cell.toml").write_text("name = \n")
    with pytest.raises(cells.CellError, match=r"bad_1/cell.toml"):
        cells.load_cell("bad_1")


def test_template_values_on_grid():
    for k, v in vars(T).items():
        if k.isupper() and isinstance(v, float) and k not in ("GRID",):
            assert abs(v / T.GRID - round(v / T.GRID)) < 1e-6, k


SIM_FF = r"""
`timescale 1ns/1ps
module tb;
  reg clk, d; wire q;
  alder_sc__dfxtp_1 ff(.CLK(clk), .D(d), .Q(q));
  initial begin
    clk = 0; d = 1; #5 clk = 1; #1 $display("R %b", q);
    d = 0; #4 $display("R %b", q); clk = 0; #5 clk = 1; #1 $display("R %b", q);
    $finish;
  end
endmodule
"""


def test_verilog_flop_captures_on_rising_clock(tmp_path):
    assert _sim(tmp_path, SIM_FF) == ["1", "1", "0"]
