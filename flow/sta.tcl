# Routed dapod_top at one corner: sta -exit flow/sta.tcl, with FLOW_LIBERTY, FLOW_NETLIST, FLOW_SPEF, FLOW_SDC
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design dapod_top

# Parasitics first, for the clock arrival that the port budgets count from, and again after the
# constraints, since OpenSTA times a port load set after the parasitics wrongly until they are read again
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== setup groups"
report_checks -path_delay max -format slack_only -digits 4
puts "== hold groups"
report_checks -path_delay min -format slack_only -digits 4
puts "== worst setup"
report_worst_slack -max -digits 4
puts "== worst hold"
report_worst_slack -min -digits 4
puts "== setup paths"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew capacitance} -digits 4
puts "== hold paths"
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew capacitance} -digits 4
puts "== end"
