"""alder_sc characterization engine: ngspice runs -> Liberty (NLDM).

Thresholds: delays are measured 50% input to 50% output (of each pin's own
supply swing); transitions (slews) between 20% and 80% of the swing, both for
the table indices (input_net_transition) and for rise/fall_transition.
"""
ENGINE_VERSION = "1"
