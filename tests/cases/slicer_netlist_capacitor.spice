* slicer bench tests: a slicer that is 10 fF at inp, 15 fF while clk is high, and holds q high and qb low
.subckt slicer inp inn clk q qb VDD VSS
cin inp VSS 10f
* 5 fF more while clk is high: the current of a copy of inp into 5 fF, drawn from inp as clk allows
ecopy copy VSS inp VSS 1
vsense copy extra 0
cextra extra VSS 5f
bextra inp VSS i=i(vsense)*v(clk)/1.8
rq q VDD 1k
rqb qb VSS 1k
.ends
.subckt clk_split in clk clkb VDD VSS
rclk in clk 1k
rclkb in clkb 1k
.ends
.subckt des_demux2 d clk clkb q0 q1 VDD VSS
rq0 d q0 1k
rq1 d q1 1k
.ends
