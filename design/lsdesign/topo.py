"""Level-converter topologies (Kulkarni & Sylvester, TVLSI 2004, Fig. 2 and 9) for SKY130.

A topology is a list of devices with symbolic sizes.  A design point is a dict
{param: value}; `subckt()` turns topology + point into the CDL subcircuit
(one device per finger, `XM.. d g s b model w=.. l=..`, w/l in um).

Device flavours (the "selective Vt" of the paper):
  n   sky130_fd_pr__nfet_01v8      l = 0.15
  nl  sky130_fd_pr__nfet_01v8_lvt  l = 0.35 (its minimum in our template)
  p   sky130_fd_pr__pfet_01v8      l = 0.15
  pl  sky130_fd_pr__pfet_01v8_lvt  l = 0.35
  ph  sky130_fd_pr__pfet_01v8_hvt  l = parameter (>= 0.15), keepers only
A device whose flavour is a parameter ("f_<dev>") is a delay-critical device on
which the optimizer may choose lvt; all other devices have a fixed flavour.

Every pfet body is on VPB (= VDDH), also the VDDL-sourced input-inverter pfets
of the DCVS cells; every nfet body on VNB.

Node names follow the paper: C = pass-gate output (gate of the output
inverter), G = boosted pass-gate gate (STR5/6), K = split-keeper mid node,
P/Q = DCVS cross-coupled nodes, AB/BB = VDDL-inverted inputs.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

# sky130_fd_pr__pfet_01v8_hvt, W 0.42: the ss section gives ~3 uA (L 0.45) / 18-140 nA (L 0.5)
# drain current at Vgs = 0 (measured, ngspice op, -40 and 27 C; L 0.35 and >= 0.6 leak < 1 fA):
# a model-bin artifact that made the earlier DCVS sizing (keeper L 0.5) fail at ss.  Avoided.
HVT_L_BAD = (0.40, 0.55)
NMAX, PMAX, WMIN = 0.87, 1.15, 0.42      # tech/template.py device bands; model wmin 0.42
L_STD, L_LVT, L_HVT_MIN = 0.15, 0.35, 0.15

MODEL = {
    "n": "sky130_fd_pr__nfet_01v8", "nl": "sky130_fd_pr__nfet_01v8_lvt",
    "p": "sky130_fd_pr__pfet_01v8", "pl": "sky130_fd_pr__pfet_01v8_lvt",
    "ph": "sky130_fd_pr__pfet_01v8_hvt",
}
NOTE = {"n": "standard Vt", "nl": "LOW Vt (delay-critical)", "p": "standard Vt",
        "pl": "LOW Vt (delay-critical)", "ph": "HIGH Vt"}


@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    kind: str                 # "n" or "p"
    w: str                    # param name (or fixed float as str)
    flavor: str               # fixed flavour or param name f_<x>
    l: str | None = None      # param name for keepers / caps; None -> flavour default
    role: str = ""
    cap: bool = False         # MOS gate-oxide capacitor (XC.., s/d tied)


@dataclass
class Topo:
    name: str
    inputs: list[str]
    function: str
    devs: list[Dev]
    x0: dict                  # initial point
    bounds: dict = field(default_factory=dict)
    noncontrolling: dict = field(default_factory=dict)   # side-input value when another pin switches
    inverting: bool = True
    desc: str = ""

    @property
    def params(self) -> list[str]:
        return list(self.x0)


# alternatives the optimizer tries for a flavour parameter
CHOICES = {"n": ["nl"], "nl": ["n"], "p": ["pl", "ph"], "pl": ["p", "ph"], "ph": ["p", "pl"]}


def default_bounds(p: str) -> tuple:
    if p.startswith("f_"):
        return ("choice",)
    if p.startswith("l"):
        return (0.15, 2.0)
    return (WMIN, 6.0)


def fingers(w: float, kind: str) -> tuple[int, float]:
    wmax = NMAX if kind == "n" else PMAX
    nf = max(1, math.ceil(round(w / wmax, 6)))
    wf = max(WMIN, round(round(w / nf / 0.01) * 0.01, 2))
    return nf, wf


def resolve(t: Topo, x: dict, dev: Dev) -> tuple[str, float, float, int]:
    fl = x[dev.flavor] if dev.flavor in x else dev.flavor
    w = float(x[dev.w]) if dev.w in x else float(dev.w)
    if dev.l is not None and (dev.l in x or not dev.l[0].isalpha()):
        l = float(x[dev.l]) if dev.l in x else float(dev.l)
        l = round(round(l / 0.01) * 0.01, 2)
    else:
        l = L_LVT if fl in ("nl", "pl") else L_STD
    if fl in ("nl", "pl"):
        l = max(l, L_LVT)
    if fl == "ph" and HVT_L_BAD[0] <= l <= HVT_L_BAD[1]:
        raise ValueError(f"{dev.name}: pfet_01v8_hvt L = {l} um is in the model bin that leaks at ss")
    if dev.cap:
        return fl, w, l, 1
    nf, wf = fingers(w, dev.kind)
    return fl, wf, l, nf


def subckt(t: Topo, x: dict, name: str, comments: bool = True) -> str:
    ports = t.inputs + ["VGND", "VNB", "VPB", "VPWR", "VDDL", "X"]
    L = [f".SUBCKT {name} {' '.join(ports)}"]
    for dev in t.devs:
        fl, wf, l, nf = resolve(t, x, dev)
        body = "VPB" if dev.kind == "p" else "VNB"
        for i in range(nf):
            tag = dev.name if nf == 1 else f"{dev.name}_{i}"
            if dev.cap:
                line = f"XC{tag} VGND {dev.g} VGND {body} {MODEL[fl]} w={wf:g} l={l:g}"
            else:
                line = f"XM{tag} {dev.d} {dev.g} {dev.s} {body} {MODEL[fl]} w={wf:g} l={l:g}"
            L.append(line)
        if comments:
            what = "MOS gate-oxide capacitor C_buf (s/d/b tied to VGND)" if dev.cap else NOTE[fl]
            L.insert(len(L) - nf, f"* {dev.name}: {dev.role}; {what}"
                     + (f"; {nf} fingers of {wf:g}" if nf > 1 else ""))
    L.append(".ENDS")
    return "\n".join(L) + "\n"


def total_width(t: Topo, x: dict) -> tuple[float, float, float]:
    """(sum nfet W, sum pfet W, total gate area um^2) of the cell, cap included in area."""
    wn = wp = area = 0.0
    for dev in t.devs:
        fl, wf, l, nf = resolve(t, x, dev)
        if dev.kind == "n" and not dev.cap:
            wn += wf * nf
        elif dev.kind == "p":
            wp += wf * nf
        area += wf * nf * l
    return wn, wp, area


# --------------------------------------------------------------------------
# topologies
# --------------------------------------------------------------------------
def _dcvs(name, out_scale=1.0, logic=None):
    """Fig. 2a DCVS (buffer X = A) or Fig. 9a-style DCVS NAND/NOR (logic = 'nand'|'nor')."""
    devs = []
    ins = ["A"] if logic is None else ["A", "B"]
    for i in ins:
        devs += [Dev(f"NI{i}", f"{i}B", i, "VGND", "n", "wni", "f_ni", role=f"VDDL input inverter nfet ({i})"),
                 Dev(f"PI{i}", f"{i}B", i, "VDDL", "p", "wpi", "f_pi", l="lpi",
                     role=f"VDDL input inverter pfet ({i}), source VDDL, body VPB")]
    if logic is None:
        devs += [Dev("N3", "P", "A", "VGND", "n", "wn3", "f_n3", role="pull-down of P, gate A (VDDL)"),
                 Dev("N5", "Q", "AB", "VGND", "n", "wn5", "f_n5", role="pull-down of Q, gate AB (VDDL)")]
        func = "A"
    elif logic == "nand":   # P falls when A&B ; Q falls when !A | !B ; X = !Q
        devs += [Dev("N3A", "P", "A", "S1", "n", "wn3", "f_n3", role="P pull-down stack, gate A"),
                 Dev("N3B", "S1", "B", "VGND", "n", "wn3", "f_n3", role="P pull-down stack, gate B"),
                 Dev("N5A", "Q", "AB", "VGND", "n", "wn5", "f_n5", role="Q pull-down, gate AB"),
                 Dev("N5B", "Q", "BB", "VGND", "n", "wn5", "f_n5", role="Q pull-down, gate BB")]
        func = "!(A&B)"
    else:                   # nor: P falls when A|B ; Q falls when !A&!B ; X = !Q
        devs += [Dev("N3A", "P", "A", "VGND", "n", "wn3", "f_n3", role="P pull-down, gate A"),
                 Dev("N3B", "P", "B", "VGND", "n", "wn3", "f_n3", role="P pull-down, gate B"),
                 Dev("N5A", "Q", "AB", "S1", "n", "wn5", "f_n5", role="Q pull-down stack, gate AB"),
                 Dev("N5B", "S1", "BB", "VGND", "n", "wn5", "f_n5", role="Q pull-down stack, gate BB")]
        func = "!(A|B)"
    devs += [Dev("P4", "P", "Q", "VPWR", "p", "wp4", "ph", l="lp4",
                 role="cross-coupled pull-up of P (keeper-like: hvt, long channel allowed)"),
             Dev("P6", "Q", "P", "VPWR", "p", "wp6", "ph", l="lp6",
                 role="cross-coupled pull-up of Q (keeper-like: hvt, long channel allowed)")]
    onode = "P" if logic is None else "Q"
    devs += [Dev("NO", "X", onode, "VGND", "n", "wno", "n", role="VDDH output inverter nfet"),
             Dev("PO", "X", onode, "VPWR", "p", "wpo", "p", role="VDDH output inverter pfet")]
    x0 = {"wni": 0.42, "wpi": 1.0, "wn3": 1.8, "wn5": 1.8, "wp4": 0.42, "wp6": 0.42,
          "lp4": 0.5, "lp6": 0.5, "f_pi": "pl", "f_ni": "n",
          "wno": 0.65 * out_scale, "wpo": 1.0 * out_scale, "f_n3": "n", "f_n5": "n"}
    nc = {} if logic is None else ({"A": 1, "B": 1} if logic == "nand" else {"A": 0, "B": 0})
    return Topo(name, ins, func, devs, x0, noncontrolling=nc, inverting=logic is not None,
                desc="DCVS" if logic is None else f"DCVS level-converting {logic.upper()}2")


def _pg_core(boost: bool, split: bool, out_scale=1.0):
    gate = "G" if boost else "VDDL"
    devs = [Dev("N1", "C", gate, "A", "n", "wn1", "f_n1", role=f"pass gate A->C, gate {gate}"),
            Dev("N2", "X", "C", "VGND", "n", "wn2", "f_n2", role="VDDH output inverter nfet"),
            Dev("P3", "X", "C", "VPWR", "p", "wp3", "f_p3", l="lp3",
                role="VDDH output inverter pfet (weak: hvt, long channel allowed)")]
    x0 = {"wn1": 1.0, "wn2": 1.74 * out_scale, "wp3": 0.42 * out_scale, "f_n1": "nl", "f_n2": "nl", "f_p3": "ph",
          "lp3": 0.15}
    if split:
        devs += [Dev("P5", "K", "VGND", "VPWR", "p", "wp5", "ph", l="lp5",
                     role="split keeper, upper device: always on (gate VGND), long channel"),
                 Dev("P4", "C", "X", "K", "p", "wp4", "ph", l="lp4",
                     role="split keeper, lower device: switch gated by X")]
        x0.update({"wp5": 0.42, "lp5": 1.0, "wp4": 0.42, "lp4": 0.15})
    else:
        devs += [Dev("P4", "C", "X", "VPWR", "p", "wp4", "ph", l="lp4",
                     role="weak feedback keeper gated by X")]
        x0.update({"wp4": 0.42, "lp4": 1.0})
    if boost:
        devs += [Dev("N5B", "G", "VPWR", "VPWR", "n", "wn5b", "f_n5b", l="ln5b",
                     role="V(G) pull-up from VDDH (diode-connected nfet)"),
                 Dev("N6B", "G", "G", "VDDL", "n", "wn6b", "f_n1",
                     role="V(G) clamp to VDDL + Vth(N1), same Vt as N1"),
                 Dev("CB", "VGND", "G", "VGND", "n", "0.84", "n", l="1.0", cap=True,
                     role="C_buf on G")]
        x0.update({"wn5b": 0.42, "wn6b": 0.42, "f_n5b": "n", "ln5b": 0.15})
    return devs, x0


def _pg_like(name, boost, split, out_scale=1.0):
    devs, x0 = _pg_core(boost, split, out_scale)
    d = {(False, False): "PG", (False, True): "STR1", (True, False): "STR5", (True, True): "STR6"}[(boost, split)]
    return Topo(name, ["A"], "!A", devs, x0, desc=d)


def _str1_nand(name):
    """Fig. 9b: STR1 level-converting NAND2 (no output buffer), shared split-keeper top device."""
    devs = [Dev("N1A", "CA", "VDDL", "A", "n", "wn1", "f_n1", role="pass gate A->CA, gate VDDL"),
            Dev("N1B", "CB", "VDDL", "B", "n", "wn1", "f_n1", role="pass gate B->CB, gate VDDL"),
            Dev("N2A", "X", "CA", "S1", "n", "wn2", "f_n2", role="NAND pull-down stack, gate CA"),
            Dev("N2B", "S1", "CB", "VGND", "n", "wn2", "f_n2", role="NAND pull-down stack, gate CB"),
            Dev("P3A", "X", "CA", "VPWR", "p", "wp3", "f_p3", role="NAND pull-up, gate CA"),
            Dev("P3B", "X", "CB", "VPWR", "p", "wp3", "f_p3", role="NAND pull-up, gate CB"),
            Dev("P5", "K", "VGND", "VPWR", "p", "wp5", "ph", l="lp5",
                role="split keeper, shared upper device: always on, long channel"),
            Dev("P4A", "CA", "X", "K", "p", "wp4", "ph", l="lp4", role="split keeper switch for CA, gated by X"),
            Dev("P4B", "CB", "X", "K", "p", "wp4", "ph", l="lp4", role="split keeper switch for CB, gated by X")]
    x0 = {"wn1": 1.0, "wn2": 2.6, "wp3": 0.42, "f_n1": "nl", "f_n2": "nl", "f_p3": "ph",
          "wp5": 0.42, "lp5": 1.0, "wp4": 0.42, "lp4": 0.15}
    return Topo(name, ["A", "B"], "!(A&B)", devs, x0, noncontrolling={"A": 1, "B": 1},
                desc="STR1 level-converting NAND2 (Fig. 9b)")


def _str1_nor(name):
    """STR1-style NOR2 with X-gated keepers: shown to fight (static current) when one input is high."""
    devs = [Dev("N1A", "CA", "VDDL", "A", "n", "wn1", "f_n1", role="pass gate A->CA"),
            Dev("N1B", "CB", "VDDL", "B", "n", "wn1", "f_n1", role="pass gate B->CB"),
            Dev("N2A", "X", "CA", "VGND", "n", "wn2", "f_n2", role="NOR pull-down, gate CA"),
            Dev("N2B", "X", "CB", "VGND", "n", "wn2", "f_n2", role="NOR pull-down, gate CB"),
            Dev("P3A", "S1", "CA", "VPWR", "p", "wp3", "f_p3", role="NOR pull-up stack, gate CA"),
            Dev("P3B", "X", "CB", "S1", "p", "wp3", "f_p3", role="NOR pull-up stack, gate CB"),
            Dev("P5", "K", "VGND", "VPWR", "p", "wp5", "ph", l="lp5", role="split keeper upper"),
            Dev("P4A", "CA", "X", "K", "p", "wp4", "ph", l="lp4", role="keeper switch CA"),
            Dev("P4B", "CB", "X", "K", "p", "wp4", "ph", l="lp4", role="keeper switch CB")]
    x0 = {"wn1": 0.6, "wn2": 0.65, "wp3": 2.0, "f_n1": "nl", "f_n2": "nl", "f_p3": "p",
          "wp5": 0.42, "lp5": 0.5, "wp4": 0.42, "lp4": 0.15}
    return Topo(name, ["A", "B"], "!(A|B)", devs, x0, noncontrolling={"A": 0, "B": 0},
                desc="STR1-style NOR2 (X-gated keepers)")


def all_topos() -> dict[str, Topo]:
    t = {
        "lsdcvs_1": _dcvs("lsdcvs_1"),
        "lsdcvs_2": _dcvs("lsdcvs_2", out_scale=2.0),
        "lspg_1": _pg_like("lspg_1", False, False),
        "lsstr1_1": _pg_like("lsstr1_1", False, True),
        "lsstr5_1": _pg_like("lsstr5_1", True, False),
        "lsstr6_1": _pg_like("lsstr6_1", True, True),
        "lsstr6_2": _pg_like("lsstr6_2", True, True, out_scale=2.0),
        "lsnand2_1@dcvs": _dcvs("lsnand2_1@dcvs", logic="nand"),
        "lsnand2_1@str1": _str1_nand("lsnand2_1@str1"),
        "lsnor2_1@dcvs": _dcvs("lsnor2_1@dcvs", logic="nor"),
        "lsnor2_1@str1": _str1_nor("lsnor2_1@str1"),
    }
    # drive-2 cells are sized against a doubled load (see bench.LOADS)
    return t


LOAD_MULT = {"lsdcvs_2": 2, "lsstr6_2": 2}
