# Receive tree preset after a quiet strobe

The receive tree's two dividers are preset by `rst` or by the strobe quiet detector (`cells/strobe_quiet.sch`),
which asserts once the delayed strobe has been low for a quiet time T_q and lets go at the strobe's next
rising edge. Every read then starts from the same state: the preamble toggle's falling edge ends the first
group of four strobe cycles, whether the gate opened just before it or stayed open since the read before.
All figures here come from schematic simulations (kit devices with junction areas and estimated wire loads)
with dly_stage extracted from its layout where the line is in the run.

## Why the strobe and not the logic

A read that follows another after one to three idle clk cycles keeps the gate open (gate_timer holds it for
seven clk2x cycles after a burst), so `rst`, which the logic holds high only while the gate is shut, never
comes between the two. The second read's preamble toggle then adds one falling edge to the tree's count, and
its words mix the toggle's cycle with the burst's.

A reset from the logic cannot be placed in that gap at every phase of the strobe. One burst of 16 bits is one
clk cycle (10 ns). With one idle cycle the commands are 20 ns apart, and the second toggle rises 9.375 ns
after the first burst's last falling edge at the pad. The first burst's last word leaves the tree up to about
3 ns after that edge: about 1.8 ns through dqs_rx and the line at code 160 at ss, then rx_clk up to 1.21 ns
after the group's last falling edge. A reset must therefore come after the last word and be gone before the
toggle, inside a window of about 6.4 ns. The gate and any reset driven from the logic move in clk2x steps of
5 ns, and gate training knows the toggle's falling edge only to within one clk2x cycle (the gate opens 5 to
10 ns before it). The part of the window that holds at every phase is 6.4 − 5 = 1.4 ns wide, narrower than
the 5 ns step with which a reset edge can be placed, so no clk2x-timed reset frames a one-cycle gap.

The strobe itself marks the boundary exactly. Inside a burst, a seamless train included, it is low for at most
half a period (0.625 ns). Before every preamble it is low for at least about 9 ns: the postamble, the released
strobe (which dqs_rx reads as low) and the preamble's quiet clock. A timer that asserts after T_q of continuous
low strobe, with

- T_q ≥ 2.0 ns, so that the last word's rx_clk rise (up to 1.21 ns after the last falling edge, at ss) comes
  first with margin, and
- T_q ≤ 5.0 ns, so that it asserts with at least 4 ns to spare before the shortest quiet ends,

presets the dividers between any two reads and never inside one.

## Design

| Device | Size | Purpose |
|---|---|---|
| MB | lvt pfet W = 0.62, L = 0.35 µm, gate on bias_p | charging current, a copy of the lines' starving current (L as the stage's MPB) |
| MS | pfet W = 0.84 µm, gate on the strobe | switch, on while the strobe is low |
| MR | nfet W = 2 µm, gate on the strobe | clears node t within about 50 ps of a rising edge |
| CT | cap_mim_m3_1, 3.3 × 3.3 µm | timing capacitor, the line's own unit |
| MTP, MTN | 1.26 / 0.63 µm | threshold inverter on t, output `active` |
| MIP, MIN | 0.84 / 0.42 µm | inverts rst |
| MPA, MPB, MNA, MNB | 1, 1 / 2, 2 µm | NAND of `active` and rst's complement: preset = rst or quiet |

While the strobe is low, MB charges t through MS; while it is high, MR holds t at ground. After T_q of low
strobe, t passes the inverter's threshold and preset rises. The preamble toggle's rising edge clears t, and
preset falls before the toggle's falling edge reaches the dividers. The detector takes the tree splitter's
in-phase output (strobe_clk of des_tree, unused before), so div2's clock on strobe_clkb keeps its load.

T_q is C·V_threshold / I. The current is a fixed fraction of the lines' starving current, which dly_cal trims
so that the master's delay is one clock period, and the capacitor is a unit of the line's own loads, so T_q
follows the line over the corners rather than the devices' speed. rx_dq and des_tree gain the input bias_p
for it; slice.sp and the benches that instantiate rx_dq connect it to dly_bias's bias_p. The detector has 11
transistors (12.6 µm of gate width, against 38 and 51.2 µm in one div2) and one MIM unit.

In a train the detector draws 4.3 to 6.2 µA (about 5 to 7 fJ a bit), during the gap 11 to 15 µA on average
over 8 ns (t crosses the threshold slowly), and under 2.2 nA while the strobe idles (scratch deck of the cell
with dly_bias at the corner's trim, the detector on its own supply, tt, ss and ff).

## Results

### Receive tree bench

`python3 bench/burst.py --tree --corner C` runs bench/rx_tb.sp: a read train of 64 bits of PRBS7, then one
idle clk cycle and a 16-bit read behind its own preamble, `rst` held low through the gap as the gate is now,
dly_bias at the corner's lock (trims 32, 58 and 17 at tt, ss and ff). All twelve words are checked at rx_clk
rising. Times are taken at VDD/2 on the strobe at rx_dq's input, on preset and on the tree splitter's clkb.

| bench/rx_tb.sp, schematic | tt | ss | ff |
|---|---|---|---|
| bits checked, errors, words | 84, 0, 12 | 84, 0, 12 | 84, 0, 12 |
| preset after the strobe's last falling edge (T_q), both reads | 3.866 ns | 3.195 ns | 3.480 ns |
| preset after the last word's rx_clk rise | 2.937 ns | 1.986 ns | 2.747 ns |
| preset released before the divider's clock edge at the toggle's fall, worse of the two | 498 ps | 450 ps | 523 ps |
| node t at its highest inside a train | 0.150 V | 0.196 V | 0.170 V |
| rx_clk rising after the group's last falling edge | 928 ps | 1207 ps | 733 ps |
| fall sample settled before the load, both reads | 266 ps | 356 ps | 207 ps |
| CPU | 142 s | 134 s | 142 s |

The fall sample's setup is 11 ps less in the second read than in the first (207 against 218 ps at ff, from
the run's waveform): its toggle's fall sample changes the slicer's output from the first read's last bit after
9.4 ns of quiet. The other figures equal those of the previous tree bench (runs of the previous commit at tt
and ff) to within 1 ps.

### Burst bench

`make burst CODES=file JOBS=2` at tt reads, through the bench DRAM, channels, pads, dqs_rx, the line and
rx_dq, an isolated burst, gate training's two-burst probe and two single bursts one idle clk cycle apart
(commands 20 ns apart, each with its own preamble and postamble, the strobe released between them, the gate
open from the first preamble to after the second postamble and rx_rst low all that time). The codes were
those trained by rtl/ on the model at tt in the lane's CI run (pu_code 23, pd_code 30, vref_code 37, trim 32,
delay_code 123, slip 0, offset 1); training reads no block that this change touches.

| Figure | isolated | probe | gapped |
|---|---|---|---|
| bytes received / expected | 3 / 3 | 5 / 5 | 3 + 3 / 3 + 3 |
| bits compared, errors at the trained slip and offset | 16, 0 | 32, 0 | 32, 0 |
| slip and offset found in the data | 0, 1 | 0, 1 | 0, 1 |
| delayed strobe edges while the gate is open / expected | 18 / 18 | 34 / 34 | 36 / 36 |
| preset after the last delayed falling edge of the first burst | | | 3.951 ns |
| preset after that burst's last word | | | 2.974 ns |
| preset released before the divider's clock edge at the toggle's fall | 478 ps | 478 ps | 476 ps |
| last word's rx_clk rise after the last delayed falling edge, worst train | 977 ps | 979 ps | 979 ps |
| CPU | 71 s | 113 s | 129 s |

80 bits were compared, with no error; a short run proves no low error rate. The gap's released strobe gave no
edge through dqs_rx. The three runs took 313 CPU s and 200 s of wall time on two processes.

The same gapped read on the previous tree (dividers reset by `rst` alone; a scratch copy of the previous
commit with this bench, 132 CPU s) returned 5 bytes, 3 + 2: the second burst's toggle took the place of a
group, its 16 bits were not received, and the read failed.

### Lane

`LANE_JOBS=2 signoff sim signoff/dapod.toml lane --corner tt` after the change read its seamless train of 127
bits behind one preamble with the preset in the tree: 254 bits compared (127 written, 127 read) with no error,
17 of 17 bytes, slip 0 and offset 1 trained and found, read eye 421.653 mV, sampling margins 0.454 and
0.474 UI (rise and fall slicer), margin error against the model 6.5%, read energy 16.14 pJ/bit of which the
receiver and reference take 0.914 pJ (0.90 pJ before). These equal the figures before the change to within
0.02 pJ and 0.1 mV, and its training gave the codes that the burst bench took. The run took
985 CPU s (model 297 s, write 327 s, read 360 s) and 8 min 42 s of wall time. strobe_margin comes from the
model bench, which simulates no part of rx_dq, and was not run again.

### Over supply, temperature and trim

A scratch deck of the cell as drawn (a 50 ohm strobe through clk_split, the cell, two div2 on its preset and
dly_bias at a fixed trim; 27 to 30 CPU s a run) gave these T_q and release margins, T_q here from the
splitter's output.

| Process, VDD, temperature, trim | T_q | release margin |
|---|---|---|
| tt, 1.8 V, 25 °C, 32 | 3.79 ns | 497 ps |
| tt, 1.71 / 1.89 V, 0 / 100 °C, 32 | 3.76 to 3.89 ns | 478 to 508 ps |
| ss, 1.71 V, 100 °C, 58 | 3.11 ns | 449 ps |
| ss, 1.71 V at 0 °C and 1.89 V at 0 and 100 °C, 58 | 3.05 to 3.18 ns | 462 to 486 ps |
| ff, 1.89 V, 0 °C, 17 | 3.42 ns | 523 ps |
| ff, 1.71 V at 0 and 100 °C and 1.89 V at 100 °C, 17 | 3.46 to 3.54 ns | 499 to 513 ps |
| tt, trims 24 and 40 | 4.38, 3.15 ns | 499, 497 ps |
| ss at the strongest trim 63, 1.71 V 100 °C and 1.89 V 0 °C | 2.83, 2.78 ns | 449, 486 ps |
| ff at the weakest trim 0, 1.89 V 0 °C and 1.71 V 100 °C | 4.73, 4.86 ns | 527, 502 ps |

dly_cal was not run at the crossings, so their lock is not known. A trim step moves T_q by about 2%. At ss and
ff the whole trim range keeps T_q inside 2.0 to 5.0 ns, so these corners meet it wherever the lock falls. At tt
the range runs from 1.98 ns (trim 63) to 7.2 ns (trim 0), so only a tt lock about 30 steps from 32 would leave
it. The locks of the present dly_bias at the crossings are not known.

For the model: T_q is 3.19 to 3.95 ns after the delayed strobe's last falling edge at the three corners (tree
and burst benches), and 3.05 to 3.89 ns at the corners' trims over the supply and temperature range.

## What the logic and the model see

rx_clk is forced low by the preset T_q after a burst's last falling edge, and the tree's first-half cells
take q4..q7 into q0..q3 on that fall. The last word of every burst therefore holds on q0..q7 for T_q less
the rx_clk delay after rx_clk rises (1.99 ns at ss in the tree bench), and rx_gearbox takes it on the rising
edge. rx_rst keeps its role and its port: it presets the dividers while the gate is shut, as before.

## Attempts

1. The cell as drawn with MB at W = 0.42 µm (a scratch deck with the strobe, clk_split, two div2 and dly_bias):
   T_q 5.17, 4.65 and 4.29 ns at tt, ss and ff, past the 5.0 ns bound at tt. MB at 0.62 µm and the threshold
   inverter at 1.26 / 0.63 µm (from 0.84 / 0.42, for a faster release) brought it to 3.78, 3.10 and 3.41 ns.
2. The charging current from a fixed source instead of dly_bias: a pfet with its gate at ground needs an L of
   the order of 80 µm for a few µA (at L = 20 µm node t rose 0.5 to 0.6 V in one half period of a train), and
   a res_high_po of about 150 kohm (W = 0.35, L = 170 µm) in its place gave T_q of 5.97, 8.12 and 4.17 ns at tt,
   ss and ff, a spread of 1.95 against 1.22 with the mirror. Scaled to fit at tt it would leave about 2.4 ns
   at ff and 4.6 ns at ss before any crossing, so the mirror was kept.
