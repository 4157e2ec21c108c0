# Routed sequencer at one Liberty corner: worst slacks, and route violations on the final database

foreach name {FIGURE_LIB FIGURE_CORNER FINAL_ODB FINAL_SPEF FURLET_SDC FIGURE_OUT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    utl::error FLW 10 "$name is not set"
  }
}
foreach name {FIGURE_LIB FINAL_ODB FINAL_SPEF FURLET_SDC} {
  if { ![file readable $::env($name)] } {
    utl::error FLW 11 "$::env($name) cannot be read"
  }
}
set corner $::env(FIGURE_CORNER)

read_liberty $::env(FIGURE_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FURLET_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# the kit cells of the RTL, as written and supplied
foreach {name master} {port_gate sky130_fd_sc_hd__or2b_1 count_gate sky130_fd_sc_hd__dlclkp_1} {
  set instance [[ord::get_db_block] findInst $name]
  if { $instance == "NULL" || [[$instance getMaster] getName] != $master } {
    utl::error FLW 15 "$name is not a $master in the routed block"
  }
  foreach pin {VPWR VGND} {
    set net [[$instance findITerm $pin] getNet]
    if { $net == "NULL" } {
      utl::error FLW 16 "$name/$pin is not connected"
    }
  }
}

# every register on clk
set registers [llength [all_registers]]
set clocked [llength [all_registers -clock clk]]
if { $registers == 0 || $clocked != $registers } {
  utl::error FLW 12 "$clocked of $registers registers are clocked by clk"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    utl::error FLW 13 "no constrained path at $corner (worst slack $slack)"
  }
}

set figures [open $::env(FIGURE_OUT) w]
puts $figures [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts $figures [format "hold_slack_%s_ns = %.4f" $corner $hold]

# detailed-route violations, checked afresh on the final database
if { [info exists ::env(DRC_REPORT)] } {
  drt::check_drc -output_file $::env(DRC_REPORT)
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if { $category == "NULL" } {
    utl::error FLW 14 "check_drc left no marker category"
  }
  puts $figures "route_violations = [$category getMarkerCount]"
}
close $figures
