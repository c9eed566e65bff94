# design/ — design explorations and sizing studies

The studies that chose a circuit and its sizes, each with its findings. They are not the
library flow: `alder/` builds, checks and characterizes the cells and never imports `design/`
(or `bench/`); tests/test_layering.py checks it. A study may import `alder` and `tech`.
Run the modules from the repository root, e.g. `.venv/bin/python -m design.lsdesign.explore --list`.
Their raw results go under `build/` (not committed); the findings are committed reports.

| study | what | findings |
|---|---|---|
| `design/lsdesign/` (was `alder/lsdesign/` until issue 12) | level converters v1 (lsnand2_1, lsnor2_1 as shipped; lsdcvs_1/2 v1, superseded by `dcvs_v2`): the Fig. 1 bench of Kulkarni & Sylvester (2004) rebuilt in SKY130 (`bench.py`), topologies (`topo.py`), sizing grid (`explore.py`; the older optimizer `opt.py`), the committed CDL and cell.toml (`finalize.py`), acceptance at all 16 corners (`accept.py`), input noise (`noise.py`), the pass-gate family retry and probe (`pgretry.py`, `pgprobe.py`), the reports (`report.py`) | `reports/ls_sizing.md` (circuits, sizing, the topologies not shipped and why); `reports/level_converters.md` (acceptance measurements; its section 4, the kit lsbuf beside ours, is written by `bench/ls_kit_compare.py`) |
| `design/dcvs_v2/` | lsdcvs_1/2 v2 (issue 12): DCVS with contention-limited pull-ups; sizing in the issue-12 chain on schematic and extracted netlists (`bench/dcvs_v2_size.py`), acceptance at 16 corners x both VDDL on both netlists (`accept.py`) | `design/dcvs_v2/FINDINGS.md`; the library's converter bench is `bench/converters.py` (`make bench-converters`, reports/converters.md) |
| `design/seqdesign/` (was `alder/seqdesign/` until issue 46's stop) | flip-flops: parametric topologies and sizes that write the seven flops' CDL and cell.toml (`netlists.py`), ngspice benches reusing alder.char's deck and sequential bisection, beside the sky130_fd_sc_hd flops simulated from the PDK's SPICE read in place (`bench.py`), sizing experiments (`sweep.py`), the report (`report.py`) | `reports/seq_design.md` (with `findings.md`); `reports/sequentials.md` (written by `bench/seq_compare.py`, with `sequentials_findings.md`) |
