# Clock splitter skew

The first clk_split had its always-on pass gate at W = 2/4 µm (nfet/pfet). With two slicers and their loads (bench/slicer_tb.sp at tt) clkb led clk by 14 ps on the falling strobe edge and by 5 ps on the rising edge, against 10 ps. The pass gate was faster than the inverter it is matched to.

The pass gate is now W = 1.2/3.5 µm. The skew is below 2 ps on both edges at tt, ss and ff.
