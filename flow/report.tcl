# final database at the flow's corners, with the flow's parasitics
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

if { ![check_setup -verbose] } {
  error "timing is not fully constrained"
}

set lines [list "corners $::env(CORNERS)"]

# slack at each corner
foreach corner $::env(CORNERS) {
  lappend lines "setup_slack_ns $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  lappend lines "hold_slack_ns $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# routing
set block [ord::get_db_block]
drt::check_drc -output_file $::env(REPORTS_DIR)/6_drc.rpt -marker_name DRC
set markers [$block findMarkerCategory DRC]
if { $markers == "NULL" } {
  error "the DRC check left no markers"
}
lappend lines "drc_violations [$markers getMarkerCount]"
lappend lines "antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]"

# size, without fill, decap and tap cells
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match *decap* [$master getName]] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
lappend lines "cells $cells"
lappend lines "cell_area_um2 [format %.1f [expr { $cell_area / double($dbu * $dbu) }]]"
lappend lines "die_area_um2 [format %.1f [expr { [$die dx] * [$die dy] / double($dbu * $dbu) }]]"

set report [open $::env(FIGURES_REPORT) w]
puts $report [join $lines \n]
close $report
