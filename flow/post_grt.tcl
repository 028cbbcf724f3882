# Antenna diodes with a margin on the ratios, before detailed routing: every repair after detailed routing
# repeats the router's pin access, which costs as much as a routing pass here
repair_antennas -ratio_margin $::env(DAPOD_ANTENNA_MARGIN) -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log

# Guides again, for the nets that the repair rerouted
write_guides $::env(RESULTS_DIR)/route.guide
