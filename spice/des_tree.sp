* 2:4:8 latch deserialiser, clocked by the delayed strobe
.subckt des_tree d_rise d_fall strobe_clk strobe_clkb rst q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD VSS

* even bits retimed onto the strobe falling edge, beside the odd bits
* Only q1 of this cell is used: it samples d_rise at strobe falling, half a strobe cycle after the rise slicer decided.
xretime d_rise strobe_clkb strobe_clk retime_unused d_even VDD VSS des_demux2

* strobe divided by two and by four
* The divide-by-four stage is clocked by the inverted half-rate clock, so its edges fall in the middle of the 2:4 outputs.
xdivide_half strobe_clk rst half_clk half_clkb VDD VSS div2
xdivide_quarter half_clkb rst quarter_clk rx_clk VDD VSS div2

* 2:4 at the half rate
xeven d_even half_clk half_clkb even0 even1 VDD VSS des_demux2
xodd d_fall half_clk half_clkb odd0 odd1 VDD VSS des_demux2

* 4:8 at the quarter rate, bits in arrival order even0, odd0, even1, odd1
xword0 even0 quarter_clk rx_clk q0 q4 VDD VSS des_demux2
xword1 odd0 quarter_clk rx_clk q1 q5 VDD VSS des_demux2
xword2 even1 quarter_clk rx_clk q2 q6 VDD VSS des_demux2
xword3 odd1 quarter_clk rx_clk q3 q7 VDD VSS des_demux2
.ends des_tree
