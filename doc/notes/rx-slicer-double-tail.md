# Plain StrongARM too slow at the slow corner

With an lvt input pair (W = 8 µm) a plain StrongARM resolved 20 mV in 355 to 436 ps at ss with the inputs at 60% of VDDQ (bench/slicer_tb.sp, schematic without the later changes), against 312 ps. The waveforms showed the cause: the nmos half of the latch takes its current through the input pair, which carries only about 80 µA at 0.68 V, so the output nodes fell at about 4 mV/ps and regeneration started late. Smaller pmos latch devices and an extra inverter stage made it slower, not faster.

The slicer is now a double-tail latch comparator. The input pair only discharges two small nodes (fp, fn), and the latch has its own pmos tail, so regeneration runs at full gate drive. The resolution time at ss dropped to 250 to 260 ps over 60 to 80% of VDDQ in that version. The specification names StrongARM slicers, and this cell departs from that wording; the SR latch and the clocking (precharge while clk is low) are unchanged.
