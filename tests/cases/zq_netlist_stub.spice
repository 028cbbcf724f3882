* stub cell netlist for the zq bench tests
.subckt zq_comp inp inn clk out VDD VSS
.ends
