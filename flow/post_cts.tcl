# After the clock tree: rx_clk delayed, port budgets moved to the mean clock arrival, timing repaired

# rx_des is valid from 0.29 ns before its rx_clk rise to 2.0 ns after it, so the FIFO entries need about a
# nanosecond of clock latency for their setup at the slow corner. A delay cell ahead of each rx_clk tree
# gives 0.85 to 0.95 ns there and 0.31 ns at the fast corner.
foreach port [get_ports {rx_clk[*]}] {
  set name [get_full_name $port]
  insert_buffer -net [get_nets $name] -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_2 \
    -buffer_name "rx_clk_delay_[regsub -all {\W} $name {}]"
}

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(DAPOD_SDC)

# Repair and legalisation
repair_timing_helper
detailed_placement
check_placement -verbose
