## Choice of the conversion point (LC flops)

Measured above at both VDDL points (and their ss counterparts):

* **Slave conversion (Henzler Fig. 2)** works at VDDL 1.2 V (D-to-Q 0.427 ns) but its clk->Q
  carries the DCVS contention (0.252 / 0.293 ns vs 0.208 / 0.203) and hold turns positive
  (+0.084 ns). At VDDL 0.9 V and 0.81 V it **does not capture at all** and draws ~12 uW / 4 uW:
  the master runs on VDDL pfets whose bodies sit on VPB = VDDH (0.9 V back bias, 4 uA/um at
  |Vgs| 0.9 V), so M/MB never get driven properly and the slave stacks cross-conduct.
  Making it work would need lvt on every master pfet.
* **Converter at the master input (chosen)**: the clock path and the whole flop stay at VDDH,
  so clk->Q is exactly that of dfxtp_1 at every VDDL; the conversion cost is confined to setup
  (D-to-Q 0.415 ns at 1.2 V, 0.593 at 0.9 V, tt) and only one device (the VDDL inverter pfet)
  sees the back-bias problem; that one is lvt.
* A **plain DCVS** (svt, no interruption) in front of the kit dfxtp_1 fails at VDDL 0.9 V and
  0.81 V (the pull-down at Vgs 0.9 V cannot beat the 1.8 V-driven cross pfet, and DB barely
  rises), and is 0.579 ns at 1.2 V. With our converter in front, the kit flop gets 0.486 /
  0.663 ns (tt 1.2 / 0.9) against 0.415 / 0.593 for lsdfxtp_1 — the integrated cell is
  ~70 ps faster and 2 devices / 1.4 um smaller than converter + kit flop.

## Goals: met and missed (plainly)

* clk->Q and D-to-Q: **met** for all five cells at tt and ss (e.g. dfxtp_1 tt clk->Q
  0.208 / 0.204 vs 0.272 / 0.222 ns, D-to-Q 0.232 vs 0.320; ss 0.315 vs 0.479).
  sdfxtp_2's clk->Q fall (0.213 tt) is 11 ps worse than its rise but still better than the
  kit's 0.224.
* Device count and total width: **met**, below the kit for every cell (22 vs 24 ... 34 vs 42).
* Area (estimate only; layout not done): dfxtp_1 1.12x, sdfxtp_1/_2 1.16x of the kit cell —
  **above the 1.1x target** because the row is 22 % taller; edfxtp_1 1.01x and sedfxtp_1 1.06x
  are within. dfxtp_1 needs <= 13 sites, sdfxtp_1 <= 18 sites to meet it.
* Hold: ours is **slightly positive** on the D-falling-then-rising check (dfxtp_1 +0.030 ns tt,
  +0.052 ns ss; the mux cells ~0). The kit is negative (-0.04..-0.07). Cause: no D input
  inverter and the master TG pfet on the late clock phase (see Topologies). Needs hold buffers in
  a few more paths than the kit would.
* Idle clock energy **~9-13 % higher** than the kit (18.7 vs 17.1 fJ/cycle tt; 15.3 vs 13.5 ss);
  toggling energy is lower (39.5 vs 41.4). Not tuned further (clock inverter sizes 0.42/0.64).
* Leakage **higher** than the kit: the kit uses hvt pfets throughout, we use svt (the brief
  allows hvt only with reason): tt 1.0-1.3 nW vs 0.65-0.9. At ss 125C our 13-19 nW matches the
  kit Liberty figure (14.7 nW at ss 100C) while the kit *netlist* simulates to 0.64 nW here —
  that kit number looks suspicious (not investigated; treat the ss leakage comparison as open).
* LC flops at ss / VDDL 0.81 V: D-to-Q 0.954 ns (lsdfxtp_1) — slow, but it works where a
  plain DCVS does not, and it is still ~0.14 ns better than converter + kit flop.

## Commands

```
.venv/bin/python -c "from design.seqdesign import netlists as n; n.write_all(); n.write_tomls()"   # CDL + cell.toml
.venv/bin/python -m design.seqdesign.sweep dfxtp_1 tt "" "tsp=0.64,mfp=0.8"   # sizing experiments
.venv/bin/python -m design.seqdesign.report            # all benches (~25 min at 3 ngspice), writes this file
.venv/bin/python -m design.seqdesign.report --render   # re-render from build/seqdesign/results.json
.venv/bin/python -m pytest -q tests/test_seqdesign.py
```
