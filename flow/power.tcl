# power of the routed logic at 600 MHz out, on the flow's typical Liberty and its own extraction
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# clk_pre at fout/8 of 600 MHz, in place of the 200 MHz that timing uses
create_clock -name clk_pre -period [expr {8.0 / 0.6}] [get_ports clk_pre]
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
set_propagated_clock [all_clocks]

report_power
report_power > $::env(REPORTS_DIR)/7_power.rpt
