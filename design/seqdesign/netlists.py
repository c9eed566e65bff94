"""Flip-flop topologies and sizes (the source of cells/<seq cell>/alder_sc__*.cdl).

All cells are static master-slave, positive edge, transmission-gate latches
with clocked-inverter keepers and a local two-inverter clock buffer:

    CLK -> inv -> cn -> inv -> cp
    master (transparent CLK=0):  in --TG(n:cn p:cp)--> M --inv--> MB ;
                                 keeper  MB --cinv(n:cp p:cn)--> M
    slave  (transparent CLK=1):  MB --TG(n:cp p:cn)--> S --inv--> SB ;
                                 keeper  SB --cinv(n:cn p:cp)--> S
    output:                      S --inv--> Q            (Q = M sampled = in)

No D input inverter: Q is one inverter after the slave node (the kit has an
input inverter and takes Q two inverters after the slave node).
Data muxes (scan, enable) are transmission-gate muxes in front of the master:
  DE mux:  D (DE=1) / SB (= IQ, DE=0);   scan mux: SCD (SCE=1) / data (SCE=0).

Level-converting flops (D at VDDL swing):
  variant "in" (chosen, see reports/seq_design.md): DCVS converter at the
      master input: D -> inv@VDDL -> DB;  nfets D/DB pull X/Y, cross-coupled
      pfets to VPWR; Y (= D at VDDH swing) feeds the master.
  variant "slave" (Henzler 2005 Fig. 2): master latch supplied by VDDL, the
      slave is a clocked DCVS latch at VDDH (nfet stacks MB&cp / M&cp on the
      cross-coupled VDDH inverter pair).
"""
from __future__ import annotations

from pathlib import Path

from alder.char.spec import ROOT

N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
L = 0.15
L_LVT = 0.35                              # tech/template.py POLY_L_LVT
FINGER_MAX = {"n": 0.87, "p": 1.15}      # tech/template.py device bands

# ---- sizes (um), tuned by `python -m design.seqdesign.sweep` ---------------
BASE = dict(
    ck1n=0.42, ck1p=0.64,      # CLK -> cn
    ck2n=0.42, ck2p=0.64,      # cn -> cp
    tmn=0.42, tmp=0.42,        # master TG
    mfn=0.42, mfp=0.8,         # master forward inverter M -> MB
    kmn=0.42, kmp=0.42,        # master keeper (clocked inverter)
    tsn=0.42, tsp=0.64,        # slave TG
    sfn=0.42, sfp=0.42,        # slave forward inverter S -> SB
    ksn=0.42, ksp=0.42,        # slave keeper
    qn=0.65, qp=1.0,           # output inverter S -> Q
    mxn=0.42, mxp=0.42,        # mux TGs
    sen=0.42, sep=0.42,        # select inverters (SCE, DE)
    lin=0.42, lip=0.42,        # LC: VDDL input inverter
    lcn=0.65, lcp=0.42,        # LC: DCVS pull-down / cross-coupled pfets
    lcq=0.0,                   # LC: pull-up interruption pfets (0 = plain DCVS)
    lil=0,                     # LC: lvt pfet in the VDDL input inverter
    lbn=0.0, lbp=0.0,          # LC: VDDH buffer inverter X -> DH (0 = master fed from Y)
    lsn=0.65, lsk=0.42,        # LC slave variant: stack nfets / latch devices
)
# level-converting front end (variant "in"), chosen by the sweeps in reports/seq_design.md
LC = dict(BASE, lin=0.42, lip=1.15, lil=1, lcn=0.87, lcp=0.42, lcq=0.42, lxq=0.64, lxp=0.64,
          lbn=0.42, lbp=0.64)
# plain DCVS (svt, no interruption, no buffer): the bench-only reference converter
PLAIN_DCVS = dict(BASE, lin=0.42, lip=0.42, lil=0, lcn=0.65, lcp=0.42, lcq=0.0, lbn=0.0, lbp=0.0)
SIZES = {
    "dfxtp_1": dict(BASE),
    "sdfxtp_1": dict(BASE),
    "sdfxtp_2": dict(BASE, qn=2 * 0.65, qp=2 * 1.0),
    "edfxtp_1": dict(BASE),
    "sedfxtp_1": dict(BASE),
    "lsdfxtp_1": dict(LC),
    "lssdfxtp_1": dict(LC),
}
LC_VARIANT = "in"

INPUTS = {
    "dfxtp_1": ["CLK", "D"], "sdfxtp_1": ["CLK", "D", "SCD", "SCE"],
    "sdfxtp_2": ["CLK", "D", "SCD", "SCE"], "edfxtp_1": ["CLK", "D", "DE"],
    "sedfxtp_1": ["CLK", "D", "DE", "SCD", "SCE"],
    "lsdfxtp_1": ["CLK", "D"], "lssdfxtp_1": ["CLK", "D", "SCD", "SCE"],
}


class Net:
    def __init__(self):
        self.devs: list[tuple] = []

    def m(self, kind, d, g, s, w, lvt=False):
        """one device, split into equal fingers when wider than the device band."""
        model, b = (N, "VNB") if kind == "n" else (P, "VPB")
        if lvt:
            model += "_lvt"
        nf = max(1, -(-round(w / FINGER_MAX[kind], 6) // 1))
        nf = int(nf)
        for _ in range(nf):
            self.devs.append((f"XM{kind.upper()}{sum(1 for x in self.devs if x[1] == kind)}",
                              kind, d, g, s, b, model, round(w / nf, 3), L_LVT if lvt else L))
        return self

    def inv(self, o, i, wn, wp, vdd="VPWR"):
        return self.m("n", o, i, "VGND", wn).m("p", o, i, vdd, wp)

    def tg(self, a, b, gn, gp, wn, wp):
        return self.m("n", a, gn, b, wn).m("p", a, gp, b, wp)

    def cinv(self, o, i, en, enb, wn, wp, vdd="VPWR", tag=""):
        """clocked inverter: drives o = !i when en=1 (nfet gate en, pfet gate enb)."""
        x, y = f"{tag}cip_{o}", f"{tag}cin_{o}"
        self.m("p", x, i, vdd, wp).m("p", o, enb, x, wp)
        return self.m("n", o, en, y, wn).m("n", y, i, "VGND", wn)


def lc_front(n: "Net", z: dict) -> str:
    """DCVS converter front end (variant "in"): D at VDDL swing -> returns the VDDH node."""
    # VDDL input inverter.  Its pfet has its body on VPB (VDDH): at VDDL 0.9 V that is
    # 0.9 V of back bias and an svt pfet then gives ~4 uA/um; lvt (L 0.35) gives ~18 uA/um.
    n.m("n", "DB", "D", "VGND", z["lin"]).m("p", "DB", "D", "VDDL", z["lip"], lvt=bool(z.get("lil")))
    n.m("n", "X", "D", "VGND", z["lcn"]).m("n", "Y", "DB", "VGND", z["lcn"])
    if z.get("lcq", 0) > 0:
        # pull-up interruption: the input-gated pfet (gate at VDDL swing, source at VPWR)
        # is nearly off when its input is high, so the pull-down barely fights it
        n.m("p", "xu", "D", "VPWR", z.get("lxq") or z["lcq"]).m("p", "X", "Y", "xu", z.get("lxp") or z["lcp"])
        n.m("p", "yu", "DB", "VPWR", z["lcq"]).m("p", "Y", "X", "yu", z["lcp"])
    else:
        n.m("p", "X", "Y", "VPWR", z["lcp"]).m("p", "Y", "X", "VPWR", z["lcp"])
    if z.get("lbn", 0) > 0:
        n.inv("DH", "X", z["lbn"], z["lbp"])      # buffer: the master sees a driven node
        return "DH"
    else:
        return "Y"


def build(cell: str, sz: dict | None = None, variant: str | None = None) -> Net:
    z = dict(SIZES[cell] if sz is None else sz)
    variant = variant or LC_VARIANT
    lc = cell.startswith("ls")
    scan = "SCE" in INPUTS[cell]
    enable = "DE" in INPUTS[cell]
    n = Net()
    n.inv("cn", "CLK", z["ck1n"], z["ck1p"]).inv("cp", "cn", z["ck2n"], z["ck2p"])
    vm = "VPWR"
    if lc and variant == "in":
        data = lc_front(n, z)
    elif lc:
        vm = "VDDL"
        data = "D"
    else:
        data = "D"
    if enable:
        n.inv("den", "DE", z["sen"], z["sep"])
        n.tg(data, "E", "DE", "den", z["mxn"], z["mxp"]).tg("SB", "E", "den", "DE", z["mxn"], z["mxp"])
        data = "E"
    if scan:
        if lc and variant != "in":
            raise ValueError("scan LC flop only in variant 'in'")
        n.inv("sen", "SCE", z["sen"], z["sep"])
        n.tg(data, "MI", "sen", "SCE", z["mxn"], z["mxp"]).tg("SCD", "MI", "SCE", "sen", z["mxn"], z["mxp"])
        data = "MI"
    # master
    n.tg(data, "M", "cn", "CLK" if z.get("mtg_clk") else "cp", z["tmn"], z["tmp"])
    n.inv("MB", "M", z["mfn"], z["mfp"], vm)
    n.cinv("M", "MB", "cp", "cn", z["kmn"], z["kmp"], vm)
    if lc and variant == "slave":
        # clocked DCVS slave latch at VDDH: S = !M captured while cp=1
        n.m("n", "S", "cp", "ns1", z["lsn"]).m("n", "ns1", "M", "VGND", z["lsn"])
        n.m("n", "SB", "cp", "ns2", z["lsn"]).m("n", "ns2", "MB", "VGND", z["lsn"])
        n.inv("SB", "S", z["lsk"], z["lsk"]).inv("S", "SB", z["lsk"], z["lsk"])
    else:
        n.tg("MB", "S", "cp", "cn", z["tsn"], z["tsp"])
        n.inv("SB", "S", z["sfn"], z["sfp"])
        n.cinv("S", "SB", "cn", "cp", z["ksn"], z["ksp"])
    # output: S = !IQ
    n.inv("Q", "S", z["qn"], z["qp"])
    return n


def ports(cell: str) -> list[str]:
    sup = ["VGND", "VNB", "VPB", "VPWR"] + (["VDDL"] if cell.startswith("ls") else [])
    return INPUTS[cell] + sup + ["Q"]


def cdl(cell: str, sz: dict | None = None, variant: str | None = None, name: str | None = None) -> str:
    net = build(cell, sz, variant)
    name = name or f"alder_sc__{cell}"
    nd = len(net.devs)
    tw = sum(d[7] for d in net.devs)
    L_ = [f"* {name}: schematic netlist and sizing (source of truth for LVS and simulation).",
          "* Generated by design/seqdesign/netlists.py (topology and sizes documented there and in",
          "* reports/seq_design.md). Devices: sky130_fd_pr standard-Vt" +
          ("; the VDDL inverter pfet is pfet_01v8_lvt (L 0.35): its body is on VPB = VDDH" if any("lvt" in d[6] for d in net.devs) else "") + "; w and l in um.",
          "* Bodies: nfet on VNB, pfet on VPB (= VDDH)." + (" VDDL is a supply port only." if cell.startswith("ls") else ""),
          f"* {nd} devices, total width {tw:.2f} um.",
          f".SUBCKT {name} {' '.join(ports(cell))}"]
    for (nm, k, d, g, s, b, model, w, l) in net.devs:
        L_.append(f"{nm} {d} {g} {s} {b} {model} w={w:g} l={l:g}")
    L_ += [".ENDS", ""]
    return "\n".join(L_)


def tmp_netlist(cell: str, sz: dict | None = None, variant: str | None = None, tag: str = "t") -> Path:
    """CDL for a sizing experiment under build/seqdesign/sweep (same subckt name)."""
    p = ROOT / "build" / "seqdesign" / "sweep" / f"{cell}_{tag}.cdl"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(cdl(cell, sz, variant))
    return p


def stats(cell: str, sz=None, variant=None) -> tuple[int, float]:
    net = build(cell, sz, variant)
    return len(net.devs), round(sum(d[7] for d in net.devs), 3)


def write_all() -> None:
    for c in SIZES:
        p = ROOT / "cells" / c / f"alder_sc__{c}.cdl"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(cdl(c))


# ---- cell.toml -----------------------------------------------------------
DESCR = {
    "dfxtp_1": "Positive-edge D flip-flop, drive 1",
    "sdfxtp_1": "Scan positive-edge D flip-flop (SCE=1 selects SCD), drive 1",
    "sdfxtp_2": "Scan positive-edge D flip-flop (SCE=1 selects SCD), drive 2",
    "edfxtp_1": "Positive-edge D flip-flop with data enable (DE=0 holds), drive 1",
    "sedfxtp_1": "Scan positive-edge D flip-flop with data enable, drive 1",
    "lsdfxtp_1": "Level-converting positive-edge D flip-flop: D at VDDL swing, Q at VPWR, drive 1",
    "lssdfxtp_1": "Level-converting scan D flip-flop: D at VDDL swing, SCD/SCE/CLK/Q at VPWR, drive 1",
}
NEXT = {
    "dfxtp_1": "D", "sdfxtp_1": "(D&!SCE)|(SCD&SCE)", "sdfxtp_2": "(D&!SCE)|(SCD&SCE)",
    "edfxtp_1": "(D&DE)|(IQ&!DE)", "sedfxtp_1": "(((D&DE)|(IQ&!DE))&!SCE)|(SCD&SCE)",
    "lsdfxtp_1": "D", "lssdfxtp_1": "(D&!SCE)|(SCD&SCE)",
}


def site_estimate(cell: str) -> int:
    """Rough width in sites before layout: one poly column per nfet/pfet pair,
    one extra column per transmission gate (split n/p gates), two for the DCVS
    cross-coupled pair of the LC flops, one for diffusion breaks."""
    net = build(cell)
    ndev = len(net.devs)
    split = sum(1 for d in net.devs if d[1] == "n" and d[3] in ("cn", "cp", "SCE", "sen", "DE", "den")
                and d[2] != "VGND" and d[4] != "VGND" and not d[4].startswith("cin_"))
    lcx = 2 if cell.startswith("ls") else 0
    return int(-(-(ndev / 2 + split + lcx + 1) // 1))


def toml(cell: str) -> str:
    lc = cell.startswith("ls")
    L_ = [f"# alder_sc__{cell}: cell description (pins, function, generator).",
          "# Circuit and sizes: design/seqdesign/netlists.py, reports/seq_design.md.",
          f'name = "{cell}"', f'description = "{DESCR[cell]}"', 'kind = "seq"',
          'generator = "magic"', f"sites = {site_estimate(cell)}   # estimate before layout",
          'clock = "CLK"', f'next_state = "{NEXT[cell]}"']
    if "SCD" in INPUTS[cell]:
        L_ += ['scan_in = "SCD"', 'scan_enable = "SCE"']
    if lc:
        L_ += ['supplies = ["VPWR", "VGND", "VPB", "VNB", "VDDL"]', 'level_shifter_type = "LH"']
    L_ += ["", "[ff]", 'clocked_on = "CLK"', f'next_state = "{NEXT[cell]}"',
           'data_pins = [' + ", ".join(f'"{p}"' for p in INPUTS[cell] if p not in ("CLK", "SCE", "DE")) + "]"]
    if "SCD" in INPUTS[cell]:
        L_ += ['scan_in = "SCD"', 'scan_enable = "SCE"']
    for p in INPUTS[cell]:
        L_ += ["", "[[pins]]", f'name = "{p}"', 'direction = "input"']
        if p == "CLK":
            L_.append("clock = true")
        if p == "SCD":
            L_.append('signal_type = "test_scan_in"')
        if p == "SCE":
            L_.append('signal_type = "test_scan_enable"')
        if lc:
            L_.append(f'related_power_pin = "{"VDDL" if p == "D" else "VPWR"}"')
    L_ += ["", "[[pins]]", 'name = "Q"', 'direction = "output"', 'function = "IQ"']
    if lc:
        L_.append('related_power_pin = "VPWR"')
    return "\n".join(L_) + "\n"


def write_tomls() -> None:
    for c in SIZES:
        (ROOT / "cells" / c / "cell.toml").write_text(toml(c))
