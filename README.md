# alder_sc — a SKY130 standard-cell library for dual-supply designs

Level converters (VDDL -> VDDH) and scan flip-flops on their own 3.33 um row, beside the kit's
sky130_fd_sc_hd. This checkout has the foundation: the template (docs/template.md), the Magic Tcl
generator (lclayout attempted first, see reports/generators.md), the sign-off pipeline and the
ten support cells (inv_1/2/4, buf_2/4, conb_1, tap_1, fill_1/2/4).

## Two commands (fresh machine: they create .venv with pinned packages themselves)

    make          # the library: layout, DRC, LVS, LEF, CDL, Verilog, datasheets, reports
    make test     # the tests (also what .ci/run runs)

Needs Magic, netgen, KLayout, OpenROAD, Icarus, ngspice on PATH and `PDK_ROOT` with sky130A.

## Other targets
`make gds | drc | lvs | lef | views | reports | abut-all | smoke | lclayout | bench | clean`
(`abut-all`: every ordered pair of cells abutted between taps; `lclayout`: re-run the lclayout
attempts in their own venv).

## Layout of the tree
- `tech/template.py` — every rule value of the template; `tech/magic/alder.tcl` — Magic procedures;
  `tech/lclayout/` — our lclayout SKY130 technology; `tech/corners.py` — characterization corners.
- `cells/<name>/` — one folder per cell: `cell.toml` (pins, function, generator), the CDL netlist
  (sizing), the Magic Tcl source and the lclayout input.
- `alder/` — the flow (gds, drc, lvs, lef, views, reports, smoke, char).
- Committed views: `lef/alder_sc.lef`, `cdl/alder_sc.cdl`, `verilog/alder_sc.v`, `datasheets/`,
  `reports/`. Built, not committed: everything under `build/` (GDS, extraction, simulation).
