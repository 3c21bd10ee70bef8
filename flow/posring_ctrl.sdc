# clk_pre comes first: the flow takes the first period it finds for synthesis
create_clock -name clk_pre -period 5.0 [get_ports clk_pre]
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# an exception that names nothing is an error here, not a warning
proc posring_pins {pattern} {
  set found [get_pins $pattern]
  if {[llength $found] == 0} {
    error "posring_ctrl.sdc: no pin matches $pattern"
  }
  return $found
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports {clk_ref clk_pre}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# inputs
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk_ref -max 8.0 $apb_in
set_input_delay -clock clk_ref -min 0.5 $apb_in

# the detector's decision moves just after the REFB rise and is taken on the fall
set_input_delay -clock clk_ref -max 5.0 [get_ports late]
set_input_delay -clock clk_ref -min 0.2 [get_ports late]

set_input_delay -clock clk_ref -max 8.0 [get_ports {rst_n standby}]
set_input_delay -clock clk_ref -min 0.5 [get_ports {rst_n standby}]

# outputs
# Every output goes to a block beside the logic or to the APB master on the same die. The ring's
# lines, LOCK and the enables are also driven from clk_pre registers, so 2 ns leaves those paths
# most of a clk_pre period.
set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]
set_output_delay -clock clk_pre -max 2.0 -add_delay [get_ports {ctrl[*]}]
set_output_delay -clock clk_pre -min 0.0 -add_delay [get_ports {ctrl[*]}]

# asynchronous pins into their synchronisers
# STANDBY is taken by standby_sync and the reset is asserted at once and released by rst_sync.
set_false_path -from [get_ports standby] -to [posring_pins {u_standby.standby_sync?0?*/D}]
set_false_path -from [get_ports rst_n]

# crossings between clk_ref and clk_pre
# clk_pre is the ring's own clock divided, so it has no fixed phase to clk_ref. Every path between
# the two is cut below, but for these. Each goes into the first stage of a synchroniser, or is data
# held still by a handshake until its synchronised strobe has passed. They keep a bound of one
# clk_pre period, so that the Gray bits, the monitor's limit and the copied words arrive inside
# one sample, and lose the hold check.
set into_pre [list \
  [posring_pins {u_lines.toggle_sync?0?*/D}] \
  [posring_pins {u_refmon.gray_sync*/D}] \
  [posring_pins {u_refmon.limit_sync?0?*/D}] \
  [posring_pins {u_bandcal.u_count.win_sync?0?*/D}] \
  [posring_pins {u_lines.shadow_*/D}] \
  [posring_pins {u_lines.taken_frac*/D}] \
  [posring_pins {pre_sync*/RESET_B}]]
set into_ref [list \
  [posring_pins {lost_sync?0?*/D}] \
  [posring_pins {u_bandcal.u_count.ack_sync?0?*/D}] \
  [posring_pins {u_bandcal.u_count.count*/D}]]

foreach pins $into_pre {
  set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to $pins
  set_false_path -hold -from [get_clocks clk_ref] -to $pins
}
foreach pins $into_ref {
  set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_pre] -to $pins
  set_false_path -hold -from [get_clocks clk_pre] -to $pins
}

# The reference monitor clears the enables and LOCK straight from its flag, without clk_ref,
# because it must act while the reference is gone. The blocks beside the logic take the level, so
# the path keeps a bound of one clk_pre period and no hold check.
set monitor_clear [get_ports {inj_en det_en lock ref_lost}]
set_max_delay 5.0 -ignore_clock_latency -from [posring_pins {u_refmon.lost*/CLK}] -to $monitor_clear
set_false_path -hold -from [get_clocks clk_pre] -to $monitor_clear

# the clocks are asynchronous: every other path from one to the other is cut, registers and ports
set bounded_pre [concat {*}$into_pre]
set bounded_ref [concat {*}$into_ref]
set pre_ends [concat [all_registers -clock clk_pre -data_pins] [all_registers -clock clk_pre -async_pins]]
set ref_ends [concat [all_registers -clock clk_ref -data_pins] [all_registers -clock clk_ref -async_pins]]
set_false_path -from [get_clocks clk_ref] -to [delete_from_list $pre_ends $bounded_pre]
set_false_path -from [get_clocks clk_pre] -to [delete_from_list $ref_ends $bounded_ref]
set_false_path -from [get_clocks clk_ref] -through [get_ports {ctrl[*]}] -to [get_clocks clk_pre]
set_false_path -from [get_clocks clk_pre] \
  -through [delete_from_list [all_outputs] $monitor_clear] -to [get_clocks clk_ref]
