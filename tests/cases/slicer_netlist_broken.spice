* slicer bench tests: all three subcircuits, the slicer calling a cell that does not exist
.subckt slicer inp inn clk q qb VDD VSS
xcore inp inn clk q qb VDD VSS nocell
.ends
.subckt clk_split in clk clkb VDD VSS
rclk in clk 1k
rclkb in clkb 1k
.ends
.subckt des_demux2 d clk clkb q0 q1 VDD VSS
rq0 d q0 1k
rq1 d q1 1k
.ends
