"""Damaged copies of a cell's GDS, for the tests that show a gate failing.

A small connectivity model of the drawn layers (diff split by poly into source/drain
pieces, poly, li1, met1, met2, joined by licon1, mcon and via cuts) finds a node and its
cuts, so a damage names what it breaks (the only contact of a node, an inner node cut in
two, two input labels exchanged) instead of a hand-picked coordinate. Magic's extraction
of the damaged copy is what the gate judges; this model only chooses the damage.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from alder import cells as C
from alder.gds import GDS_DIR, T
from alder.lef import union_nets

CONDUCTORS = ("poly", "li1", "met1", "met2")
# cut layer -> (layers below it, layer above it)
CUTS = {"licon1": (("sd", "tap", "poly"), "li1"), "mcon": (("li1",), "met1"),
        "via": (("met1",), "met2")}


def _merged(top: gdstk.Cell, key: str) -> list[gdstk.Polygon]:
    """The layer's shapes merged into connected pieces. Magic writes a shape as rectangles that
    only abut; a plain union can leave two rectangles that share an edge as separate pieces (seen
    on a T of poly: a gate and the bar on its end), so merge grown by 1 nm and shrink back."""
    l, d = T.GDS[key]
    polys = top.get_polygons(layer=l, datatype=d)
    if not polys:
        return []
    grown = gdstk.offset(polys, 0.001, join="miter", use_union=True)
    return gdstk.offset(grown, -0.001, join="miter")


def _touch(a: gdstk.Polygon, b: gdstk.Polygon, grow: float = 0.0) -> bool:
    aa = gdstk.offset(a, grow) if grow else [a]
    return bool(gdstk.boolean(aa, b, "and"))


def _centre(p: gdstk.Polygon) -> tuple[float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


@dataclass
class Cut:
    layer: str
    index: int                 # index among the top cell's polygons of that layer
    box: tuple[float, float, float, float]
    lower: list[tuple[str, int]]
    upper: list[tuple[str, int]]


@dataclass
class Device:
    kind: str                  # nfet | pfet
    gate: tuple[str, int]      # poly piece
    sd: list[tuple[str, int]]  # source/drain pieces touching the gate


class Geometry:
    """Conducting pieces, cuts and transistors of one cell, with net numbers."""

    def __init__(self, gds: Path, top_name: str, drop: tuple[str, int] | None = None):
        lib = gdstk.read_gds(str(gds))
        self.top = next(c for c in lib.cells if c.name == top_name)
        t = self.top
        self.pieces: dict[str, list[gdstk.Polygon]] = {k: _merged(t, k) for k in CONDUCTORS}
        poly, diff = self.pieces["poly"], _merged(t, "diff")
        self.pieces["sd"] = gdstk.boolean(diff, poly, "not") if diff else []
        self.pieces["tap"] = _merged(t, "tap")
        nwell = _merged(t, "nwell")
        self.devices: list[Device] = []
        for g in (gdstk.boolean(diff, poly, "and") if diff and poly else []):
            c = _centre(g)
            gate = next(("poly", i) for i, p in enumerate(poly) if p.contain(c))
            sd = [("sd", i) for i, p in enumerate(self.pieces["sd"]) if _touch(g, p, 0.002)]
            kind = "pfet" if any(w.contain(c) for w in nwell) else "nfet"
            self.devices.append(Device(kind, gate, sd))
        self.cuts: list[Cut] = []
        for layer, (below, above) in CUTS.items():
            l, d = T.GDS[layer]
            for i, p in enumerate(q for q in t.polygons if (q.layer, q.datatype) == (l, d)):
                if drop == (layer, i):
                    continue
                c = _centre(p)
                lo = [(k, j) for k in below for j, q in enumerate(self.pieces[k]) if q.contain(c)]
                up = [(above, j) for j, q in enumerate(self.pieces[above]) if q.contain(c)]
                (x0, y0), (x1, y1) = p.bounding_box()
                self.cuts.append(Cut(layer, i, (x0, y0, x1, y1), lo, up))
        nodes = [(k, j) for k, ps in self.pieces.items() for j in range(len(ps))]
        self.net = union_nets(nodes, [c.lower + c.upper for c in self.cuts])

    def label_net(self, text: str, layer: str = "li1") -> tuple[str, int]:
        l, d = T.GDS[f"{layer}.label"]
        pts = [lab.origin for lab in self.top.get_labels(layer=l, texttype=d) if lab.text == text]
        for j, p in enumerate(self.pieces[layer]):
            if any(p.contain(pt) for pt in pts):
                return self.net[(layer, j)]
        raise KeyError(f"no {layer} label {text}")

    def terminals(self, net) -> list[tuple[int, str]]:
        """(device index, 'g' | 'sd') of every transistor terminal on net."""
        out = []
        for k, dev in enumerate(self.devices):
            if self.net[dev.gate] == net:
                out.append((k, "g"))
            out += [(k, "sd") for s in dev.sd if self.net[s] == net]
        return out

    def cuts_of(self, net, layer: str | None = None) -> list[Cut]:
        return [c for c in self.cuts if (layer is None or c.layer == layer)
                and any(self.net[e] == net for e in c.lower + c.upper)]

    def driver_input(self, out_pin: str) -> tuple:
        """The net on the gates of the transistors whose drain is out_pin: the node
        that drives the output stage."""
        out = self.label_net(out_pin)
        gates = {self.net[d.gate] for d in self.devices if any(self.net[s] == out for s in d.sd)}
        if len(gates) != 1:
            raise ValueError(f"output stage of {out_pin} has gates on {len(gates)} nets")
        return gates.pop()


def write_without(gds: Path, top_name: str, cut: Cut, dest: Path) -> Path:
    """Copy of gds with one cut polygon removed."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == top_name)
    l, d = T.GDS[cut.layer]
    same = [p for p in top.polygons if (p.layer, p.datatype) == (l, d)]
    top.remove(same[cut.index])
    dest.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(dest))
    return dest


def splitting_cut(gds: Path, top_name: str, net, layers=("licon1", "mcon", "via")) -> Cut:
    """The first cut (in drawing order) on `net` whose removal leaves the net's transistor
    terminals in two or more pieces: the cut that cuts the node."""
    g = Geometry(gds, top_name)
    terms = g.terminals(net)
    for cut in g.cuts_of(net):
        if cut.layer not in layers:
            continue
        h = Geometry(gds, top_name, drop=(cut.layer, cut.index))
        d_nets = set()
        for k, kind in terms:
            dev = h.devices[k]
            if kind == "g":
                d_nets.add(h.net[dev.gate])
            else:
                d_nets.update(h.net[s] for s in dev.sd if g.net[s] == net)
        if len(d_nets) > 1:
            return cut
    raise ValueError(f"{gds}: no single cut splits the node")


def swap_labels(gds: Path, top_name: str, a: str, b: str, dest: Path) -> Path:
    """Copy of gds with the texts of pin labels a and b exchanged (every label layer)."""
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == top_name)
    n = 0
    for lab in top.labels:
        if lab.text in (a, b):
            lab.text = b if lab.text == a else a
            n += 1
    if n < 2:
        raise ValueError(f"{gds}: labels {a} and {b} not both found")
    dest.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(dest))
    return dest


def cell_gds(name: str) -> Path:
    return GDS_DIR / f"{C.PREFIX}{name}.gds"
