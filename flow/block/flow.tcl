# alder_sc block (issue 6): floorplan with a VDDL row pair, taps, PDN + VDDL straps, place,
# VDDL pin vias, fill, route. Run through `python -m alder.block.flow`, which writes
# $out/config.tcl (paths, floorplan, VDDL-register placement, tracks) and passes its path in
# ALDER_BLOCK_CONFIG. ALDER_BLOCK_STOP=groute stops after global route (the CI test).
source $::env(ALDER_BLOCK_CONFIG)
source [file join [file dirname [info script]] vddl.tcl]
set out $::S(out)
set stop [expr {[info exists ::env(ALDER_BLOCK_STOP)] ? $::env(ALDER_BLOCK_STOP) : "end"}]

read_lef $::S(tech_lef)
read_lef $::S(cell_lef)
read_verilog $::S(verilog)
link_design $::S(top)

# ---- floorplan --------------------------------------------------------------
initialize_floorplan -site $::S(site) -die_area $::S(die) -core_area $::S(core)
alder_make_tracks
alder_report_rows
# ---- well taps; in the VDDL row pair they are replaced by the register's own -----
tapcell -distance $::S(tap_distance) -tapcell_master $::S(tapcell)
alder_place_vddl_register

# ---- power ------------------------------------------------------------------
# VDDL-register instances (lv_*) have VPWR/VPB on VDDL; all others on VPWR.
add_global_connection -net VPWR -inst_pattern {^(?!lv_).*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {^(?!lv_).*} -pin_pattern {^VPB$}
add_global_connection -net VDDL -inst_pattern {^lv_.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDDL -inst_pattern {^lv_.*} -pin_pattern {^VPB$}
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width $::S(rail_w) -followpins
add_pdn_stripe -grid core -layer met4 -width $::S(m4_w) -pitch $::S(m4_pitch) -offset $::S(m4_offset)
add_pdn_connect -grid core -layers {met1 met4}
pdngen
# VDDL: met1 rail of the row pair, met3 straps (one per row), met4 stripes at both core
# sides, vias rail->strap and strap->stripe
alder_vddl_grid
alder_power_pins
alder_report_vddl pdn

# ---- I/O and placement ------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::S(density)
detailed_placement
check_placement -verbose
# M2M3 vias where each VDDL met2 pin crosses its row's strap; fix those cells
alder_vddl_pin_vias
filler_placement $::S(fillers)
check_placement -verbose
alder_report_vddl placed
write_def $out/placed.def
alder_write_instances $out/instances.tsv

# ---- routing ----------------------------------------------------------------
# Bounded by counts, never by seconds (alder/block/flow.py sets no time limit): at most 50
# global-route congestion iterations and 64 detailed-route iterations (the tools' own values,
# pinned; 64 is detailed_route's maximum). -or_seed -1 pins the default: no randomized net ordering.
set_routing_layers -signal met1-met4
global_route -guide_file $out/route.guide -congestion_iterations 50 -verbose
alder_report_vddl groute
alder_check_power_grid groute
write_db $out/groute.odb
if {$stop eq "groute"} { exit 0 }
detailed_route -output_drc $out/drc.rpt -droute_end_iter 64 -or_seed -1 -verbose 1
alder_report_vddl routed
alder_check_power_grid routed
write_db $out/block.odb
write_def $out/block.def
write_verilog $out/block.v
write_verilog -include_pwr_gnd $out/block_pwr.v
alder_write_instances $out/instances.tsv
