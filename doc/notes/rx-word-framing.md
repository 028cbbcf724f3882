# Receive tree word framing

The receive tree (`spice/des_tree.sp`) hands each word of four strobe cycles over at the falling edge that ends its group, as the model does. A burst's last word leaves with its last bit, so a DRAM that stops its strobe with the data (half-clock postamble) loses nothing. All figures here come from schematic simulations (kit devices with junction areas and estimated wire loads), no extracted layout.

## Cause

The first tree captured word n on the rx_clk rising edge caused by strobe rising edge 4n+3, four rising edges after the word's last bit. It needed two strobe cycles for the word to reach q0..q7 through a 2:4:8 tree clocked late in each window, and two more for rx_clk. A DRAM's strobe stops one UI after its last falling edge, so the last word of every burst stayed in the tree. Gate training's probe (two bursts) then returned 1.5 words against the two that every DQ must return, and the real slice would end training with train_fail set in the gate phase. Its dividers were also cleared while the gate was shut, so its first word after the gate opened held the toggle's cycle and three burst cycles, where the logic expects the toggle to end the first group.

## Design

The slicers hold their decisions for a whole strobe period: the rise slicer's sample of cycle k from its rising edge until the next one, the fall slicer's from its falling edge until the next. So both samples of a cycle are valid together for about half a period after the falling edge, and the tree takes them there.

| Instance | Cell | Clock | Function |
|---|---|---|---|
| xdivide_half | div2 | strobe_clkb | half_clk toggles a divider delay after every strobe falling edge |
| xdivide_quarter | div2 | half_clk | rx_clk toggles after every half_clk rising edge |
| xrise, xfall | des_demux2 | half_clk | 2:4: after each half_clk rising edge, the samples of the two cycles just ended (q4 to q7) |
| xhold0..3 | des_demux2 (q1 only) | clk = quarter_clkb | the word's first half (q0 to q3), taken from q4..q7 when rx_clk falls |

Both dividers are preset low while the gate is shut (`rst` high) and, since a read can follow another with the gate open, whenever the strobe has been low for longer than any low inside a burst (the quiet detector, in the note on the receive tree preset). In that state the first strobe falling edge after the release raises half_clk, which raises rx_clk, so the toggle's falling edge ends the first group as the model's preset divider does. rx_clk rises after the 1st, 5th, 9th ... falling edge and falls after the 3rd, 7th ..., and it is low while the dividers are preset. The first word holds six stale bits, then the toggle's rise and fall samples on q6 and q7.

A group's last falling edge raises half_clk, which makes xrise and xfall take the group's last two samples and present the cycles 2 and 3 samples on q4..q7. The same half_clk edge raises rx_clk one divider delay later. The cycles 0 and 1 samples were moved to q0..q3 at the rx_clk falling edge in the middle of the group. So the word is whole before rx_clk rises, with no strobe edge after the group's last falling edge.

No retiming stage is needed, and the tree is six des_demux2, two div2 and the quiet detector (the first tree had seven des_demux2). The detector takes strobe_clk and the lines' bias_p, so des_tree and rx_dq have a bias_p input; the slice's ports are unchanged.

## Word load timing

The load of the last samples is the half_clk rising edge at the 2:4 stage. It must come after the fall slicer's decision at the same falling edge has settled (a slicer clock-to-q, up to about 250 ps for a 20 mV input at ss), and before the rise slicer's next decision, half a period later, replaces the cycle's rise sample. The div2 clock-to-output alone put half_clk 397 ps after the strobe falling edge at tt, which left the fall sample 152 ps of setup at ff against 443 ps of hold on the rise sample. div2 now has two inverters at its clock input (W = 0.84 / 0.42 µm, L = 0.15 µm), which move half_clk 65 to 114 ps later and centre the load.

| div2 clock delay (bench/rx_tb.sp, read swing) | fall sample setup, tt / ss / ff | next rise sample after the load, tt / ss / ff |
|---|---|---|
| none (first version of the new tree) | 190 / 242 / 152 ps | 394 / 320 / 443 ps |
| two inverters, L = 0.3 µm | 369 / – / 290 ps | 213 / – / 304 ps |
| two inverters, L = 0.15 µm (kept) | 275 / 355 / 218 ps | 310 / 207 / 377 ps |

The 0.3 µm pair moved half_clk 180 ps at tt and 138 ps at ff; at ss it would have moved it about 240 ps and left about 80 ps on the next rise sample, so it was not kept (ss was not run).

## Results

`python3 bench/burst.py --tree --corner C` runs bench/rx_tb.sp: 64 bits of PRBS7 through rx_dq behind the two-clock preamble's toggle, the strobe stopped at its postamble (low from the last falling edge on), the reset held until the quiet clock and raised again after the train. The figures in the table below come from that deck; it now also reads a second, 16-bit read one idle clk cycle later (all twelve words checked), whose figures are in the note on the receive tree preset. `--overdrive 0.02` drives DQ 20 mV either side of VREF instead of the read swing. Times are at VDD/2 on the des_demux2 and output nodes, so they do not include the latches' own setup and hold.

| bench/rx_tb.sp, schematic | tt | ss | ff |
|---|---|---|---|
| bits checked, errors, words | 66, 0, 9 | 66, 0, 9 | 66, 0, 9 |
| the same with 20 mV overdrive | 66, 0, 9 | 66, 0, 9 | 66, 0, 9 |
| slicer clock to rise sample, read swing | 124 to 139 ps | 156 to 176 ps | 97 to 112 ps |
| the same, 20 mV | 147 to 170 ps | 190 to 219 ps | 120 to 137 ps |
| half_clk after the strobe falling edge | 482 to 510 ps | 626 to 671 ps | 381 to 403 ps |
| fall sample settled before the load, read swing / 20 mV | 275 / 237 ps | 355 / 324 ps | 218 / 183 ps |
| next rise sample after the load, read swing / 20 mV | 310 / 333 ps | 207 / 231 ps | 377 / 400 ps |
| q0..q7 settled before rx_clk rises | 288 ps | 365 ps | 230 ps |
| q0..q7 held after rx_clk rises | 2141 ps | 2042 ps | 2217 ps |
| rx_clk rising after the group's last strobe falling edge | 927 ps | 1207 ps | 732 ps |
| rx_clk low after the reset | yes | yes | yes |
| CPU (one run) | 191 s | 193 s | 181 s |

The setup figures count every half_clk edge; the least is always at a falling edge of the strobe, where the fall sample has just been decided. The smallest margin is 183 ps, at ff with 20 mV. The hold figure is smallest with full-swing data, which the slicer resolves fastest, and is least at ss (207 ps). A strobe whose falling edge comes late against the next rising edge (rise-to-fall difference of the line) takes that difference from the hold side.

q4..q7 change again at the next group's second half_clk rising edge, about 2.1 ns after rx_clk rises, and q0..q3 at the next rx_clk falling edge. rx_gearbox takes the word at the rx_clk rising edge, so the model's rx_des, which holds for the whole rx_clk period, and its handover about 20 ps after the data, against 0.73 to 1.21 ns here, make no difference to the logic. gate_timer keeps the gate open about 25 ns after a burst's last bit.

## On the way

ngspice's `compose` reads `-1 -1` as one expression, so the deck's list of expected bits marks the stale bits with 2, not -1. The first run lost the six markers and reported errors on correct words.
