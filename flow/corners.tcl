# worst setup and hold slack of the routed logic at each of the flow's corners
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set lines {}
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  lappend lines "corner $corner"
  foreach side {max min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    lappend lines "worst slack $side [format %.4f $slack]"
  }
}
puts [join $lines \n]

set out [open $::env(REPORTS_DIR)/7_corners.rpt w]
puts $out [join $lines \n]
close $out
