"""Sequential-cell circuit design and sizing (alder_sc flip-flops).

netlists.py  parametric topologies + sizes -> cells/<cell>/alder_sc__<cell>.cdl
bench.py     ngspice benches (clk->Q, setup/hold bisection, D-to-Q, energy, leakage)
             reusing alder.char (deck header, seq bisection controls, model loading)
report.py    reports/seq_design.md: our cells vs the sky130_fd_sc_hd flops
"""
