# Netlist for sign-off timing: every cell but taps, fill and decap, so the antenna diodes that the
# parasitics name are kept (the flow's own 6_final.v leaves them out)
set removed {}
foreach master [find_physical_only_masters] {
  if {![string match *__diode_* $master]} {
    lappend removed $master
  }
}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if {[regexp {__(tapvpwrvgnd|fill|decap)_} [$master getName]]} {
      lappend removed [$master getName]
    }
  }
}
write_verilog -remove_cells [lsort -unique $removed] $::env(RESULTS_DIR)/6_final_timing.v
