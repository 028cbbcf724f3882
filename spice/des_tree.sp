* 2:4:8 latch deserialiser, clocked by the delayed strobe, one word for each group of four strobe cycles
.subckt des_tree d_rise d_fall strobe_clk strobe_clkb rst bias_p q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD VSS

* divider preset: rst, or the strobe low for longer than any low inside a burst
* A read that follows another by a few idle clock cycles keeps the gate open, so rst alone would not
* frame it. The preset comes T_q after the strobe's last falling edge and goes with the preamble
* toggle's rising edge, so the toggle's falling edge ends the first group of every burst.
xquiet strobe_clk rst bias_p preset VDD VSS strobe_quiet

* half rate: toggles on every strobe falling edge
* Its edges come a divider delay after the falling edge, while both slicers hold the samples of that
* strobe cycle, so no retiming stage is needed. The preset leaves it low, so the first falling edge
* after the release raises it and ends a group.
xdivide_half strobe_clkb preset half_clk half_clkb VDD VSS div2

* quarter rate: toggles on every half-rate rising edge and is rx_clk
xdivide_quarter half_clk preset rx_clk quarter_clkb VDD VSS div2

* 2:4: both outputs change after half_clk rises, to cycles 0 and 1 of the group, then to cycles 2 and 3.
* After the group's last falling edge they are the second half of the word, and rx_clk rises a
* divider delay later.
xrise d_rise half_clk half_clkb q4 q6 VDD VSS des_demux2
xfall d_fall half_clk half_clkb q5 q7 VDD VSS des_demux2

* first half of the word, taken when rx_clk falls; only q1 of these cells is used
xhold0 q4 quarter_clkb rx_clk hold0_unused q0 VDD VSS des_demux2
xhold1 q5 quarter_clkb rx_clk hold1_unused q1 VDD VSS des_demux2
xhold2 q6 quarter_clkb rx_clk hold2_unused q2 VDD VSS des_demux2
xhold3 q7 quarter_clkb rx_clk hold3_unused q3 VDD VSS des_demux2
.ends des_tree
