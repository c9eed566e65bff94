# alder_sc block (issue 6): timing constraints for STA (alder/block/signoff.py). The values are
# the ones flow/block/spec.toml states; tests/test_block_spec.py reads this file back through
# OpenSTA and compares it with the spec.
# clk (VDDL level) is gated by en in the LC-NAND2 converter and reaches the VDDH flops as
# gclk; lclk (VDDL level) clocks the VDDL register. Both 20 ns (50 MHz): the level converters
# take ~1-2 ns at tt and several ns at ss with VDDL 0.81 V.
create_clock -name clk -period 20 [get_ports clk]
create_clock -name lclk -period 20 [get_ports lclk]
set_propagated_clock [all_clocks]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_input_transition 0.2 [all_inputs]
# inputs change 2 ns after the falling clock edge (as in the gate-level testbench): en then
# meets the clock-gating checks of the LC-NAND2 clock gate (stable while clk is high)
set_input_delay 2 -clock clk -clock_fall [get_ports {en ctl se si}]
set_input_delay 2 -clock lclk -clock_fall [get_ports {din[*]}]
set_output_delay 2 -clock clk [get_ports {so so_r lq}]
set_load 0.005 [all_outputs]
# The VDDL register is loaded (lclk) only while the chain's clock is idle and captured through
# the converters at a later clk edge (the testbench's protocol): the lclk -> clk crossing gets
# two cycles for setup and no same-edge hold check. What the same-edge hold check would give is
# measured by the sign-off (alder/block/signoff.py, sta.json "same_edge_hold") and reported.
set_multicycle_path -setup 2 -from [get_clocks lclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks lclk] -to [get_clocks clk]
# flat on-chip variation: late paths 5 % slower, early paths 5 % faster (cells and nets)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# design rules: the top of the Liberty slew axis; max_capacitance from each pin's Liberty
set_max_transition 1.5 [current_design]
