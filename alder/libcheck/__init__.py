"""The independent check of the library's Liberty files (issue 35).

    python -m alder.libcheck LIBFILE... [--cells a,b] [--netlist-dir build/pex] [-j N] [--report F]

Every characterized cell of each file is re-simulated with decks written here (bench.py) from
what the file itself claims (voltage_map, temperature, process, functions, pins, table axes), on
the cell's extracted netlist (build/pex, Magic R+C), and every Liberty entry type is compared with
the simulation (checks.py: delays, transitions, timing_sense, internal power of outputs and
inputs, pin capacitances, leakage per state and cell_leakage_power, max_capacitance,
max_transition, setup, hold and min_pulse_width).  It imports nothing from alder.char: a mistake
of the characterizer (a swapped edge, a wrong threshold, a mean for a maximum) is not repeated
here.
"""
