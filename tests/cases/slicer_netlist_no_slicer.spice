* slicer bench tests: the clock splitter and deserialiser without the slicer
.subckt clk_split in clk clkb VDD VSS
rclk in clk 1k
rclkb in clkb 1k
.ends
.subckt des_demux2 d clk clkb q0 q1 VDD VSS
rq0 d q0 1k
rq1 d q1 1k
.ends
