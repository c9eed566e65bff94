# alder_sc smoke block: floorplan, taps, PDN, place, fill, route with OpenROAD.
# Run through `python -m alder.smoke [--variant allcells]`, which writes
# build/smoke[_allcells]/config.tcl from
# tech/template.py (tracks, tap distance, fillers, paths) and passes its path in
# ALDER_SMOKE_CONFIG. Outputs land in $::S(out).
source $::env(ALDER_SMOKE_CONFIG)
set out $::S(out)

read_lef $::S(tech_lef)
read_lef $::S(cell_lef)
read_verilog $::S(verilog)
link_design $::S(top)

# ---- floorplan: rows on our site, tracks from the template -----------------
initialize_floorplan -site $::S(site) -utilization 60 -aspect_ratio 1 -core_space 5
alder_make_tracks

# ---- well taps (checkerboard, every 2*distance in a row) --------------------
tapcell -distance $::S(tap_distance) -tapcell_master $::S(tapcell)

# ---- power: global connections and met1 follow-pin rails ------------------
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
# allcells variant: the level converters' VDDL pin (a full-height met2 strip) joins
# a VDDL power net. It is not strapped here: VDDL stays a special net with no wiring,
# so the routers see its pin shapes as fixed obstructions only.
if {[info exists ::S(vddl_net)]} {
  add_global_connection -net $::S(vddl_net) -pin_pattern {^VDDL$} -power
}
global_connect
proc alder_report_vddl {stage} {
  if {![info exists ::S(vddl_net)]} { return }
  set net [[ord::get_db_block] findNet $::S(vddl_net)]
  if {$net eq "NULL"} { puts "ALDER-VDDL $stage net=missing"; return }
  puts "ALDER-VDDL $stage net=[$net getName] special=[$net isSpecial] sigtype=[$net getSigType]\
 iterms=[llength [$net getITerms]] swires=[llength [$net getSWires]] wire=[expr {[$net getWire] ne "NULL"}]"
}
alder_report_vddl connected
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
pdngen
alder_report_vddl pdn

# ---- instance list for the checks (name master x y orient, microns) --------
# Written after filler placement (so a failed routing run still lists the
# placement) and again at the end.
proc alder_write_instances {path} {
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set fh [open $path w]
  foreach inst [[ord::get_db_block] getInsts] {
    lassign [$inst getLocation] x y
    puts $fh [join [list [$inst getName] [[$inst getMaster] getName] \
      [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] [$inst getOrient]] "\t"]
  }
  close $fh
}

# ---- I/O and placement ------------------------------------------------------
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.8
detailed_placement
check_placement -verbose
filler_placement $::S(fillers)
check_placement -verbose
write_def $out/placed.def
alder_write_instances $out/instances.tsv

# ---- routing: met1..met4 for signals, li1 only inside the cells -------------
# Bounded by counts, never by seconds (the caller sets no time limit): at most 50 global-route
# congestion iterations and 64 detailed-route iterations (both the tools' own values, pinned;
# 64 is detailed_route's maximum). -or_seed -1 pins the default: no randomized net ordering.
set_routing_layers -signal met1-met4
global_route -guide_file $out/route.guide -congestion_iterations 50 -verbose
detailed_route -output_drc $out/drc.rpt \
  -droute_end_iter 64 -or_seed -1 -drc_report_iter_step 1 -verbose 1

alder_report_vddl routed
write_db $out/smoke.odb
write_def $out/smoke.def

alder_write_instances $out/instances.tsv
