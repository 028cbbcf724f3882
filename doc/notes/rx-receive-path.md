# Receive path

The receive path of one DQ (`spice/rx_dq.sp`) takes the DQ pad, VREF and the delayed strobe, and delivers eight bits at a quarter of the strobe rate with their clock. One `clk_split` makes complementary clocks for the two slicers, and a second one clocks the deserialiser, so the tree's clock load stays off the slicer clocks. The rise slicer decides on the strobe rising edge and the fall slicer on the falling edge, both against the same VREF. `spice/des_tree.sp` turns the two 800 Mb/s slicer outputs into eight bits at 200 Mb/s.

All figures below come from schematic simulations (kit devices with junction areas and estimated wire loads), no extracted layout.

## Cells and levels

| Block | Ports | Function |
|---|---|---|
| slicer | inp, inn, clk, q, qb, VDD, VSS | double-tail latch comparator and SR latch; precharges while clk is low, decides on clk rising; q = 1 when inp > inn, held for the whole period |
| clk_split | in, clk, clkb, VDD, VSS | clk in phase with in, clkb inverted, both through one equal output stage |
| div2 | clk, rst, q, qb, VDD, VSS | toggles q on clk rising, behind a two-inverter clock delay; q = 0 and qb = 1 while rst is high, without a clock |
| des_demux2 | d, clk, clkb, q0, q1, VDD, VSS | q0 = d sampled at clk falling, q1 = d sampled at the next clk rising; both change after clk rising and hold for one clk period |
| strobe_quiet | clk, rst, bias_p, preset, VDD, VSS | preset = rst, or clk low for longer than T_q (3.2 to 4.0 ns), timed by a copy of the lines' starving current; falls at clk's next rising edge |
| des_tree | d_rise, d_fall, strobe_clk, strobe_clkb, rst, bias_p, q0..q7, rx_clk, VDD, VSS | 2:4:8 deserialiser, q0 first received, one word for each group of four strobe cycles; its dividers preset by strobe_quiet |
| rx_dq | dq, vref, strobe, rst, bias_p, q0..q7, rx_clk, VDD, VSS | clk_split, rise and fall slicers, des_tree |

All inputs other than dq, vref and bias_p are CMOS levels of the core supply; rst is active high. bias_p is dly_bias's output to the lines.

## Deserialiser

The rise slicer's output changes just after the strobe rising edge and the fall slicer's just after the falling edge, and each holds for a whole strobe period. A div2 on the inverted strobe makes the half-rate clock, whose edges come a divider delay after strobe falling edges, while both slicers hold the samples of the cycle just ended. Two des_demux2 split the rise and the fall stream (2:4); their outputs are the second half of the word (q4..q7). A second div2, on the half-rate clock, makes rx_clk, and four des_demux2 take the first half of the word (q0..q3) from the 2:4 outputs when rx_clk falls. The note on word framing gives the design, its sizes and its timing at tt, ss and ff.

## Timing contract

Count strobe falling edges from the first one after the dividers' preset falls (edge 1): after rst falls, or at each read's preamble toggle, since the preset comes back whenever the strobe has been low for T_q. Each group of four strobe cycles ends at a falling edge, and the first group ends at edge 1, the read preamble's toggle. The rise slicer samples bit 2k on rising edge k of the burst and the fall slicer bit 2k+1 on the falling edge that follows it. Word n holds the eight samples of group n in arrival order on q0 to q7, q0 the group's first rising-edge sample. rx_clk rises after falling edges 1, 5, 9 ... (0.73 to 1.21 ns after the edge, ff to ss), when the group's last sample is on q7, and falls after falling edges 3, 7, 11 .... Word 0 holds six stale bits and the toggle's rise and fall samples on q6 and q7. No strobe edge is needed after a group's last falling edge, so the last word of a burst leaves with its last bit.

rst must be released while the strobe is idle low (the gate shut). rx_clk is low during the preset and its first edge after release is a rising one. The preset comes T_q after a burst's last falling edge, so the last word holds on q0..q7 for T_q less the rx_clk delay after rx_clk rises (about 2 ns at ss), and q0..q3 then take q4..q7 at the forced rx_clk fall.

The figures of the first tree (a retimer on the rise stream, words captured four rising edges after their last bit) are in the history of this file; bench/rx_tb.sp now runs the read as a DRAM ends it, which that tree could not pass.

## Slicer

The slicer is a double-tail latch comparator. While clk is low, fp and fn precharge to VDD and hold the latch outputs low through two reset devices. When clk rises the lvt input pair discharges fp and fn at rates set by inp and inn, an inverter turns the latch's own pmos tail on, and the latch output on the side that is released first rises. The output stage sets or resets q directly from the latch outputs, and weak keepers hold q through the next precharge.

| resolve_ps (bench/slicer.py, 20 mV overdrive) | 60% of VDDQ | 70% | 80% |
|---|---|---|---|
| ss (limit 312.5 ps) | 284.0 | 238.8 | 237.9 |
| tt | 198.7 | 188.5 | 195.7 |
| ff | 156.2 | 156.5 | 161.0 |

resolve_ps is the worse of the two signs, from the slicer clock crossing VDD/2 to q crossing VDD/2, with the slicer clocked through clk_split from a 40 ps edge behind 50 ohm and loaded by a des_demux2 input.

With mismatch (tt, MC_MM_SWITCH = 1, seeds 1 to 20, the header of tools/corner_header.py) every seed decided both signs correctly, with resolve_ps from 199 to 235 ps at 60% of VDDQ and 197 to 253 ps at 80%. These seeds are not necessarily those that sign-off draws.

The input capacitance is 6.8 fF while clk is low and 12.9 fF after a decision, at ss (small-signal at 100 MHz at the operating point), against 15 fF.

Offset was taken with a staircase deck outside the repository: DQ stepped by 2 mV each clock from −31 to +31 mV around VREF, slicer as in bench/slicer_tb.sp, tt, 20 mismatch seeds (MC_MM_SWITCH = 1, seeds 1 to 20), so each figure is within ±1 mV.

| Offset, tt, 20 seeds | mean | standard deviation | range |
|---|---|---|---|
| 60% of VDDQ | −2.1 mV | 8.0 mV | −12 to +10 mV |
| 80% of VDDQ | −1.7 mV | 10.3 mV | −16 to +18 mV |

The 20 mV (3σ) offset budget is not met: 3σ is about 24 mV at 60% and 31 mV at 80%. The input pair alone accounts for about 6 to 7 mV (one sigma, 200 pairs in the kit's mismatch model at tt), and it cannot grow much further within the 15 fF input budget. At 80% the rest comes from the latch, because the first stage has less gain at large overdrive. All 20 seeds still decide ±20 mV correctly, but at 80% the largest offset (+18 mV) leaves only 2 mV.

Kickback: bench/slicer.py prints the peak excursion of VREF between edges as kickback_mv, 1.9 to 3.8 mV at ss and up to 5.9 mV at ff and 80% of VDDQ (two slicers on 1 kohm and 1 pF). At the sampling edges, which is what the slicers see, VREF stayed within −0.7 to +2.3 mV of its source at every corner in the runs of bench/rx_tb.sp with the first tree.

## Clock splitter

The skew between clk and clkb is below 2 ps on both strobe edges at tt, ss and ff, loaded by the two slicers (bench/slicer.py prints it as clk_skew_ps).
