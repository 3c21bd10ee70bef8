# power of the routed logic at 600 MHz out, on the flow's typical Liberty and its own extraction
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# clk_pre at fout/8 of 600 MHz, in place of the 200 MHz that timing uses
create_clock -name clk_pre -period [expr {8.0 / 0.6}] [get_ports clk_pre]
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
set_propagated_clock [all_clocks]

set rpt $::env(REPORTS_DIR)/7_power.rpt

# OpenSTA's default activity on every input, propagated through the logic
set f [open $rpt w]
puts $f "power, default activity on every input"
close $f
report_power >> $rpt

# the switching of a simulated locked stretch, where flow/activity.sh gives one
if {[info exists ::env(ACTIVITY_VCD)] && $::env(ACTIVITY_VCD) ne ""} {
  read_vcd -scope activity/dut $::env(ACTIVITY_VCD)
  set f [open $rpt a]
  puts $f "power, activity of $::env(ACTIVITY_VCD)"
  close $f
  report_activity_annotation >> $rpt
  report_power >> $rpt
}
