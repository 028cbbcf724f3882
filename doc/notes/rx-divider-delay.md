# Divider output delay

The first div2 drove its 6/3 µm output inverters straight from the slave latch nodes, one of them through the slave pass gate. In bench/rx_tb.sp at tt rx_clk fell 1058 ps after the strobe rising edge that caused it, and the quarter-rate clock came 520 ps after the half-rate edge.

Each slave node now drives a small inverter and then the output inverter, and the slave pass gate and the master NAND were doubled. rx_clk now falls 617 ps after its strobe edge at tt (799 ps at ss). The half-rate clock is still 394 ps (tt) to 508 ps (ss) after the strobe edge, later than the middle of the 2:4 data window, so the hold side of that window is the smaller one (399 ps at tt, 324 ps at ss). That is enough for a first cut; a faster divider would centre it.

In the tree that frames words at strobe falling edges the half-rate clock samples both slicers directly, and its edge is the load of a word's last samples. There the divider was too early rather than too late: 397 ps after the strobe falling edge at tt left 152 ps of setup on the fall sample at ff. Two inverters at div2's clock input now move it 65 to 114 ps later (see the note on word framing).
