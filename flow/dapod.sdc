# Constraints of dapod_top: clk and clk2x edge-aligned, and one divided strobe clock a DQ
set clk_period 10.0
set clk2x_period 5.0
set rx_clk_period 5.0

# Clocks
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
create_clock -name clk2x -period $clk2x_period -waveform [list 0 [expr {$clk2x_period / 2}]] [get_ports clk2x]
set lanes [llength [get_ports {rx_clk[*]}]]
for {set i 0} {$i < $lanes} {incr i} {
  create_clock -name rx_clk_$i -period $rx_clk_period [get_ports "rx_clk\[$i\]"]
}
set rx_clocks [get_clocks rx_clk_*]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.020 [all_outputs]

# The controller, the sequencer's analog blocks and the transmit tree are clocked from the same roots as
# our registers, so once the tree is built their budgets count from our registers' mean clock arrival
source /opt/signoff/sdc.tcl
set at_clk [at_mean_arrival clk]
set at_clk2x [at_mean_arrival clk2x]

# Receive words: each DQ's rx_des is valid from 0.29 ns before its rx_clk rise until 2.0 ns after it, at
# the ports, so these count from the clock at its port
for {set i 0} {$i < $lanes} {incr i} {
  set word [list]
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend word [get_ports "rx_des\[[expr {8 * $i + $bit}]\]"]
  }
  set_input_delay -clock rx_clk_$i -max [expr {$rx_clk_period - 0.29}] $word
  set_input_delay -clock rx_clk_$i -min 2.0 $word
}

# rx_clk to clk2x: only the FIFO entries and the Gray write pointer cross, and the read side takes an
# entry two clk2x cycles after its pointer, so each path is held to one clk2x period from its launching
# register, with no hold check
set_max_delay $clk2x_period -ignore_clock_latency -from $rx_clocks -to [get_clocks clk2x]
set_false_path -hold -from $rx_clocks -to [get_clocks clk2x]

# The write side's clear and write enable (gate and rst_n) change while rx_clk is held low, so gate is
# bounded by one clk2x period from its register, rst_n by one clk period from the controller, and neither
# gets a removal or hold check
set_max_delay $clk2x_period -ignore_clock_latency -from [get_clocks clk2x] -to $rx_clocks
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks clk] -to $rx_clocks
set_false_path -hold -from [get_clocks {clk clk2x}] -to $rx_clocks

# Centring decisions: read_centre loads every input of a decision into its snapshot registers with the
# request and writes the result into the bit's state four clk cycles later (DECIDE_CYCLES), the sequencer
# waiting meanwhile, so paths from the snapshot have four cycles for setup and none for hold
set_multicycle_path -setup 4 -from [get_cells {ctrl.centre.snapshot_*}]
set_multicycle_path -hold 3 -from [get_cells {ctrl.centre.snapshot_*}]

# Register port and controller data: the controller's clk flops, 30% of the period for their clock to
# output and the wire
set controller_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] wr_data[*]}]
set_input_delay {*}$at_clk -max 3.0 $controller_inputs
set_input_delay {*}$at_clk -min 0.5 $controller_inputs
set controller_outputs [get_ports {reg_rdata[*] rd_data[*] rd_valid cmd_read cmd_write cmd_pattern[*] \
  done busy train_fail zq_fail timeout}]
set_output_delay {*}$at_clk -max 3.0 $controller_outputs
set_output_delay {*}$at_clk -min 0.0 $controller_outputs

# Reset: released by the controller's reset synchroniser on clk, a flop's clock to output and the wire
set_input_delay {*}$at_clk -max 2.0 [get_ports rst_n]
set_input_delay {*}$at_clk -min 0.5 [get_ports rst_n]

# Comparator decisions are asynchronous and enter through two flops each, so only their wire to the
# first flop is bounded, by half a clk period
set comparator_inputs [get_ports {master_hit_2ui master_hit_90 zq_comp}]
set_input_delay -clock clk 0.0 $comparator_inputs
set_max_delay [expr {$clk_period / 2}] -ignore_clock_latency -from $comparator_inputs
set_false_path -hold -from $comparator_inputs

# Analog controls held between steps (codes, trims, enables): 20% of the clk period for the wire to the
# analog blocks, whose settling starts after it
set analog_controls [get_ports {dly_code[*] vref_code[*] dly_trim[*] master_code[*] master_en pu_code[*] \
  pd_code[*] zq_half zq_sense_pd}]
set_output_delay {*}$at_clk -max 2.0 $analog_controls
set_output_delay {*}$at_clk -min 0.0 $analog_controls

# dqs_rx gate and transmit bytes: 1.5 ns for the wire and the setup of the gate latch and of the 8:4
# stage on the 200 MHz phase
set fast_outputs [get_ports {gate tx_par[*]}]
set_output_delay {*}$at_clk2x -max 1.5 $fast_outputs
set_output_delay {*}$at_clk2x -min 0.0 $fast_outputs
