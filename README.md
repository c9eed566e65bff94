# alder_sc — a SKY130 standard-cell library for dual-supply designs

Level converters (VDDL -> VDDH) and scan flip-flops on their own 3.33 um row, beside the kit's
sky130_fd_sc_hd. This checkout has the template (docs/template.md), the Magic Tcl generator
(lclayout attempted first, see reports/generators.md), the sign-off pipeline, the characterizer
(alder/char, Liberty per corner from extracted netlists), the ten support cells, the seven
flip-flops and the DCVS-based level converters that hold full swing at every corner. What is laid
out, signed off and characterized is listed in reports/signoff.md; cells described but not yet laid
out are listed there too.

## Two commands (fresh machine: they create .venv with pinned packages themselves)

    make          # the library: layout, DRC, LVS, LEF, CDL, Verilog, datasheets, reports
    make test     # the tests (also what .ci/run runs)

Needs Magic, netgen, KLayout, OpenROAD, Icarus, ngspice on PATH and `PDK_ROOT` with sky130A.

## Other targets
`make gds | drc | lvs | pex | lib | lib-seq | corners | lef | views | reports | abut-all | smoke |
lclayout | bench | clean` — `lib`: Liberty for the CI corner set (tt 27C 1.80 V and ss 125C 1.62 V,
each at VDDL 2/3 and 1/2 of VDDH); `corners`: all sixteen corners; `lib-seq`: adds the flip-flops
(slow); `abut-all`: every ordered pair of cells abutted between taps; `lclayout`: re-run the
lclayout attempts in their own venv.

## Layout of the tree
- `tech/template.py` — every rule value of the template; `tech/magic/alder.tcl` — Magic procedures;
  `tech/lclayout/` — our lclayout SKY130 technology; `tech/corners.py` — characterization corners.
- `cells/<name>/` — one folder per cell: `cell.toml` (pins, function, generator), the CDL netlist
  (sizing), the Magic Tcl source and the lclayout input.
- `alder/` — the flow (gds, drc, lvs, lef, views, reports, smoke, char).
- Committed views: `lef/alder_sc.lef`, `cdl/alder_sc.cdl`, `verilog/alder_sc.v`, `datasheets/`,
  `reports/`. Built, not committed: everything under `build/` (GDS, extraction, simulation).
