"""alder_sc characterization engine: ngspice runs -> Liberty (NLDM).

Layers (each imports only those before it; tests/test_layering.py checks there is no circle):
  spec.py    cell descriptions (pins, function, netlist, drive)
  common.py  the simulation point, table axes, supplies, the circuit half of a deck
  runner.py  ngspice runs, the cache, the worker pool (knows no cells)
  comb.py    combinational arcs and leakage: plan, control lines, check, assembly
  seq.py     flip-flops: clk->Q, power, setup/hold/pulse-width searches, settled leakage
  engine.py  cells x corners -> jobs -> runs -> assembled results
  liberty.py the Liberty writer (reads results; imports spec only)
  cli.py     python -m alder.char

Thresholds: delays are measured 50% input to 50% output (of each pin's own
supply swing); transitions (slews) between 20% and 80% of the swing, both for
the table indices (input_net_transition) and for rise/fall_transition.
"""
