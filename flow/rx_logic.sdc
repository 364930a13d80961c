# Lane logic constraints

current_design rx_logic

# Registers by name, failing on a pattern that matches none
proc registers {pattern} {
  set found [get_cells $pattern]
  if {[llength $found] == 0} {
    error "rx_logic.sdc: no register matches $pattern"
  }
  return $found
}

# Clocks
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name clk_cfg -period 20.0 [get_ports clk_cfg]
set_clock_uncertainty -setup 0.1 [all_clocks]

# Derate of 5 % on cells and nets, clock and data, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Demux lines, launched on the falling edge of clk250 as it reaches the clk250 port
# They change just ahead of that edge: word_change_min_ns -0.123 at ss and word_change_max_ns
# -0.057 at ff, from signoff sim signoff/lane.toml lane --corner ss (and ff) on commit a47ccf4.
set demux_lines [get_ports {d0[*] d1[*] e0[*] e1[*]}]
set_input_delay -clock clk250 -clock_fall -min -0.123 $demux_lines
set_input_delay -clock clk250 -clock_fall -max -0.057 $demux_lines

# Codes to the lane
# Each interpolator retimes its Gray code on its own 1 GHz clock, so a code needs only to hold
# still for one interpolator period (1 ns) before the next step, plus 0.5 ns for the retiming
# flip-flop and the bit skew: codes must settle 2.5 ns after the clk250 edge.
set lane_codes [get_ports {boost[*] offset[*] pid[*] pie[*]}]
set_output_delay -clock clk250 -max 1.5 $lane_codes
set_output_delay -clock clk250 -min 0.0 $lane_codes

# Register port of the system, 40 % of clk_cfg on each side
set_input_delay -clock clk_cfg -max 8.0 [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_input_delay -clock clk_cfg -min 0.0 [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_output_delay -clock clk_cfg -max 8.0 [get_ports {cfg_rdata[*]}]
set_output_delay -clock clk_cfg -min 0.0 [get_ports {cfg_rdata[*]}]

# Asynchronous reset
# rst_n clears both reset synchronisers at once and is released through their two flip-flops,
# so its path is only bounded, at one clk250 period, and has no hold check.
set_input_delay -clock clk_cfg 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Single-bit synchronisers
# A toggle or level crosses into two flip-flops of the other clock, so its path is bounded at
# one clk250 period, clock latency aside, and has no hold check.
foreach {source stage} {
  retrain_toggle* retrain_sync.stage*
  clear_toggle* clear_sync.stage*
  request$* request_sync.stage*
  acknowledge$* acknowledge_sync.stage*
  word_divider\[3\]* presence_sync.stage*
} {
  set_max_delay 4.0 -ignore_clock_latency -from [registers $source] -to [registers $stage]
  set_false_path -hold -from [registers $source] -to [registers $stage]
}

# Status handshake
# The snapshot is loaded with the acknowledge toggle and then held, and status takes it at
# least two clk_cfg periods later, after the toggle has passed its synchroniser. Its path is
# bounded at one clk_cfg period and has no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [registers snapshot*] -to [registers status*]
set_false_path -hold -from [registers snapshot*] -to [registers status*]
