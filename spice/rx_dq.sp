* receive path of one DQ: two slicers sharing VREF and the 2:4:8 deserialiser
.subckt rx_dq dq vref strobe rst bias_p q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD VSS

* slicer clocks and tree clocks from separate splitters
* The tree's clock load stays off the slicer clocks, so the slicers sample with the edges that bench/slicer.py measures.
xsplit_slicer strobe slicer_clk slicer_clkb VDD VSS clk_split
xsplit_tree strobe tree_clk tree_clkb VDD VSS clk_split

* rise slicer takes even bits, fall slicer odd bits
xslicer_rise dq vref slicer_clk d_rise d_rise_b VDD VSS slicer
xslicer_fall dq vref slicer_clkb d_fall d_fall_b VDD VSS slicer

xtree d_rise d_fall tree_clk tree_clkb rst bias_p q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD VSS des_tree
.ends rx_dq
