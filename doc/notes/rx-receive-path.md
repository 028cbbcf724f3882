# Receive path

The receive path of one DQ (`spice/rx_dq.sp`) takes the DQ pad, VREF and the delayed strobe, and delivers eight bits at a quarter of the strobe rate with their clock. One `clk_split` makes complementary clocks for the two slicers, and a second one clocks the deserialiser, so the tree's clock load stays off the slicer clocks. The rise slicer decides on the strobe rising edge and the fall slicer on the falling edge, both against the same VREF. `spice/des_tree.sp` turns the two 800 Mb/s slicer outputs into eight bits at 200 Mb/s.

All figures below come from schematic simulations (kit devices with junction areas and estimated wire loads), no extracted layout.

## Cells and levels

| Block | Ports | Function |
|---|---|---|
| slicer | inp, inn, clk, q, qb, VDD, VSS | double-tail latch comparator and SR latch; precharges while clk is low, decides on clk rising; q = 1 when inp > inn, held for the whole period |
| clk_split | in, clk, clkb, VDD, VSS | clk in phase with in, clkb inverted, both through one equal output stage |
| div2 | clk, rst, q, qb, VDD, VSS | toggles q on clk rising; q = 0 and qb = 1 while rst is high, without a clock |
| des_demux2 | d, clk, clkb, q0, q1, VDD, VSS | q0 = d sampled at clk falling, q1 = d sampled at the next clk rising; both change after clk rising and hold for one clk period |
| des_tree | d_rise, d_fall, strobe_clk, strobe_clkb, rst, q0..q7, rx_clk, VDD, VSS | 2:4:8 deserialiser, q0 first received |
| rx_dq | dq, vref, strobe, rst, q0..q7, rx_clk, VDD, VSS | clk_split, rise and fall slicers, des_tree |

All inputs other than dq and vref are CMOS levels of the core supply; rst is active high.

## Deserialiser

The rise slicer's output changes just after the strobe rising edge, the fall slicer's just after the falling edge. The tree first retimes the even bits onto the strobe falling edge with a des_demux2 clocked by the inverted strobe (only its q1 is used), so both streams change together. A div2 on the strobe makes the half-rate clock, whose edges come 0.4 to 0.5 ns after strobe rising edges, inside the bit windows of both streams. Two des_demux2 split the even and the odd stream (2:4). A second div2, clocked by the inverted half-rate clock, makes the quarter-rate clock, whose edges fall in the middle of the 2:4 outputs, and four des_demux2 finish the 4:8. rx_clk is the inverted quarter-rate clock, so the outputs change just after rx_clk falls and are stable around rx_clk rising.

## Timing contract

Count strobe rising edges from the first one after rst falls (edge 0). The rise slicer samples bit 2k on rising edge k, and the fall slicer samples bit 2k+1 on the falling edge that follows it. Word n (n ≥ 1) holds bits 8n−8 to 8n−1 on q0 to q7, q0 first. It appears after the rx_clk falling edge caused by rising edge 4n+1 and holds until the one caused by rising edge 4n+5. The logic captures it on the rx_clk rising edge caused by rising edge 4n+3, in the middle of that window. The first word after reset (n = 0) holds stale bits.

So after the falling edge that samples the last bit of a word, the strobe must give four more rising edges: two for the word to reach q0..q7 and two for the rx_clk rising edge that captures it. A burst that ends inside a tree word needs the rest of that word's strobe cycles first. bench/rx_tb.sp runs exactly this minimum (64 bits in 32 strobe cycles, then 4 cycles) and reads the last word correctly.

rst must be released while the strobe is idle low (the gate shut). rx_clk is high during reset, and its first edge after release is a falling one.

| Figure (bench/rx_tb.sp, 64 bits) | tt | ss | ff |
|---|---|---|---|
| strobe to slicer clock | 68 ps | 86 ps | 57 ps |
| slicer clock to q, full-swing data | 142 to 150 ps | 185 to 207 ps | 112 to 121 ps |
| rx_clk falling after strobe rising edge 4n+1 | 618 ps | 800 ps | 494 ps |
| rx_clk rising after strobe rising edge 4n+3 | 628 ps | 814 ps | 496 ps |
| q0..q7 change after rx_clk falling | 139 to 200 ps | 185 to 266 ps | 108 to 154 ps |
| q0..q7 stable before / after rx_clk rising | 2309 / 2629 ps | 2246 / 2673 ps | 2348 / 2606 ps |
| retimer: d_rise stable before / after its sampling edge | 481 / 766 ps | 425 / 804 ps | 507 / 737 ps |
| 2:4: inputs stable before / after half-rate edges | 790 / 399 ps | 829 / 324 ps | 755 / 441 ps |
| 4:8: inputs stable before / after quarter-rate edges | 1407 / 1002 ps | 1447 / 925 ps | 1375 / 1055 ps |
| des_demux2 clock to output (2:4 stage) | 60 to 127 ps | 86 to 174 ps | 50 to 99 ps |
| VREF at the sampling edges, from its source | −0.4 to +2.3 mV | −0.7 to +2.1 mV | −0.4 to +2.3 mV |
| bits checked, errors | 64, 0 | 64, 0 | 64, 0 |

The stable times are the distances from each sampling edge to the nearest data transition, worst over the run, without the latches' own setup and hold. At every corner the bench drives DQ with 60 ps edges through 34 ohm and 200 fF, between 0.45 and 1.2 V at tt (0.41 to 1.14 V at ss, 0.456 to 1.26 V at ff), with VREF at the middle through 1 kohm and 1 pF, and the strobe placed so the slicer clock rises in the middle of each even bit. These runs show the tree and the contract. They are not a timing margin against a real eye, since the data has no loss or jitter and the strobe is ideally centred.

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

Kickback: bench/slicer.py prints the peak excursion of VREF between edges as kickback_mv, 1.9 to 3.8 mV at ss and up to 5.9 mV at ff and 80% of VDDQ (two slicers on 1 kohm and 1 pF). At the sampling edges, which is what the slicers see, VREF stays within −0.7 to +2.3 mV of its source in bench/rx_tb.sp at every corner.

## Clock splitter

The skew between clk and clkb is below 2 ps on both strobe edges at tt, ss and ff, loaded by the two slicers (bench/slicer.py prints it as clk_skew_ps).
