# otadia_block through OpenROAD: floorplan on the Otadia site, TAP columns at
# the row template's pitch, a PDN for VPHI/VPHIB (row rails), VSS and VDD,
# placement, fillers, global and detailed routing, parasitics, power-grid
# checks. Paths come from the environment (set by the Makefile):
#   OTADIA_TECH_LEF OTADIA_LEF OTADIA_LIB OTADIA_VERILOG OTADIA_RCX OTADIA_OUT
set out $env(OTADIA_OUT)
file mkdir $out
read_lef $env(OTADIA_TECH_LEF)
read_lef $env(OTADIA_LEF)
read_liberty $env(OTADIA_LIB)
read_verilog $env(OTADIA_VERILOG)
link_design otadia_block

# ---- floorplan: the row template's numbers, read from template/row.tmpl --
proc template_value {name} {
  set f [open [file join [file dirname [info script]] .. template row.tmpl]]
  set text [read $f]
  close $f
  foreach line [split $text "\n"] {
    if {[lindex $line 0] eq $name} { return [lindex $line 1] }
  }
  error "template/row.tmpl has no $name"
}
set site [template_value site_width]
set row_h [template_value row_height]
set track [template_value track_pitch]
set tap_pitch_sites [template_value tap_pitch_sites]
set vss_y [expr {[template_value vss_track] * $track}]
set vss_w [template_value vss_width]
set rail_w [template_value rail_width]
set vdd_w [template_value vdd_width]
set tap_sites 2             ;# the TAP cell's width (cells/tap)
set rows 4
set core_sites 96
# Room for the core ring; the core origin sits on the site grid in x and on
# the row grid in y (initialize_floorplan snaps y to the row height).
set margin_x [expr {18 * $site}]
set margin_y [expr {2 * $row_h}]
set core_w [expr {$core_sites * $site}]
set core_h [expr {$rows * $row_h}]
initialize_floorplan -site otadia_core \
  -die_area [list 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch $site -y_offset 0 -y_pitch $track
}

# ---- TAP columns: every row at the same x (straight columns), FIRM --------
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster TAP]
set tap_x {}
for {set s 0} {$s + $tap_sites <= $core_sites} {incr s $tap_pitch_sites} { lappend tap_x $s }
set last [expr {$core_sites - $tap_sites}]
if {[lindex $tap_x end] != $last} { lappend tap_x $last }
set n 0
foreach row [$block getRows] {
  set orient [$row getOrient]
  set y [lindex [$row getOrigin] 1]
  foreach s $tap_x {
    set inst [odb::dbInst_create $block $tap "tap_[incr n]"]
    $inst setOrient $orient
    $inst setLocation [expr {[ord::microns_to_dbu $margin_x] + [ord::microns_to_dbu [expr {$s * $site}]]}] $y
    $inst setPlacementStatus FIRM
  }
}
puts "otadia_block: $n TAP cells in [llength $tap_x] columns at sites $tap_x"

# ---- power --------------------------------------------------------------------
proc connect_supplies {} {
  add_global_connection -net VPHI  -pin_pattern {^VPHI$}  -power
  add_global_connection -net VPHIB -pin_pattern {^VPHIB$} -ground
  add_global_connection -net VSS   -pin_pattern {^VSS$}   -ground
  add_global_connection -net VDD   -pin_pattern {^VDD$}   -power
  global_connect
}
connect_supplies
set_voltage_domain -name CORE -power VPHI -ground VPHIB -secondary_power {VSS VDD}
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal3 Metal4}
add_pdn_ring -grid grid -layers {Metal3 Metal4} -widths 1.0 -spacings 0.6 -core_offsets 1.0 \
  -nets {VPHI VPHIB VSS VDD}
# VPHI and VPHIB: the row-edge Metal1 rails; they reach the ring outside the
# rows, where no Metal2 (VDD) lies over them.
add_pdn_stripe -grid grid -layer Metal1 -width $rail_w -followpins -extend_to_core_ring
# VSS: the Metal1 rail on the template's vss_track of every row, at vss_y in R0
# rows and row_height - vss_y in MX rows (rows alternate from R0 at the bottom).
add_pdn_stripe -grid grid -layer Metal1 -width $vss_w -pitch [expr {2 * $row_h}] -offset $vss_y -nets VSS -extend_to_core_ring
add_pdn_stripe -grid grid -layer Metal1 -width $vss_w -pitch [expr {2 * $row_h}] -offset [expr {$row_h + $row_h - $vss_y}] -nets VSS -extend_to_core_ring
# VDD: Metal2 straps over the TAP columns (the only cells with no Metal2 but
# the VDD rail), to the ring.
add_pdn_stripe -grid grid -layer Metal2 -width 0.2 -pitch [expr {$tap_pitch_sites * $site}] \
  -offset [expr {$site}] -nets VDD -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal2 Metal3}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
pdngen

# VDD pins are Metal2 rails on the row edges where VPHI lies: pdngen draws no
# horizontal Metal2, so the VDD rails are drawn here as special wires over
# every such edge (the VDD straps above cross and join them).
set vdd [$block findNet VDD]
set m2 [[ord::get_db] getTech]
set m2 [$m2 findLayer Metal2]
set swire [odb::dbSWire_create $vdd ROUTED]
set x0 [ord::microns_to_dbu $margin_x]
set x1 [ord::microns_to_dbu [expr {$margin_x + $core_w}]]
set half [ord::microns_to_dbu [expr {$vdd_w / 2}]]
foreach row [$block getRows] {
  set y [lindex [$row getOrigin] 1]
  set yv [expr {[$row getOrient] eq "R0" ? $y + [ord::microns_to_dbu $row_h] : $y}]
  odb::dbSBox_create $swire $m2 $x0 [expr {$yv - $half}] $x1 [expr {$yv + $half}] STRIPE
}

# ---- placement, fillers, routing --------------------------------------------
set_routing_layers -signal Metal1-Metal4
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.7
detailed_placement
check_placement -verbose
filler_placement {FILL4 FILL2 FILL1}
check_placement -verbose
connect_supplies
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
connect_supplies

# ---- checks and outputs ---------------------------------------------------------
foreach net {VPHI VPHIB VSS VDD} {
  check_power_grid -net $net
  puts "otadia_block: check_power_grid $net done"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(OTADIA_RCX)
write_spef $out/otadia_block.spef
write_def $out/otadia_block.def
write_verilog $out/otadia_block.v
puts "otadia_block: done"
