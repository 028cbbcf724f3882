# Strobe line: settling in read trains

The strobe line's starving devices (MPB and MNB in each dly_stage, in the eight stages of the line and
the seven dummy first stages of the byte load) take their gates from dly_bias's bias_p and bias_n. Each
node is held by a diode of one eighth of a stage's starving device, fed by a trimmed current DAC. In a
continuous read train the delay to the slicer clock kept moving for about 30 edges: at tt, code 126, it
settled 21.7 ps later than the third edge, and one train's sampling instants spread over 63.8 ps. This
note finds the cause, gives the change to dly_bias that shortens the settling, and lists what the delay
bench now measures on trains.

## Runs

Every run is the delay bench's own strobe path deck (bench/delay_tb.sp as bench/delay.py builds it,
schematic netlists, the standalone corner header of tools/corner_header.py, `set num_threads=1`,
`tran 10p STOP 0 20p`), with one read train from idle: 1 ns idle, one UI of low preamble, then 48 edges
one UI apart (rise first), at the trim that dly_cal found before the change and at the code the lanes
train to at that corner. The decks were scratch files and are not kept; each took 47 to 59 s of one
core. The sampling delay is the slicer clock's crossing (sclk, its rise for a rising strobe and its fall
for a falling one) less the strobe's differential crossing at the pins. Settled values here are means
over the last eight edges, last two included, which the bench's definition below no longer does. The
deck in these runs still had the previous clock splitter loads (30 fF on each splitter output and an
inverter on dqs_rx's clkb).

| Corner, trim, code | Variant | Settled rise / fall | Spread after the first edge | First rise / fall against settled | Edges 3 and 4 against settled (larger) | Edges outside 5 ps | bias_p lowest, bias_n highest (idle) |
|---|---|---|---|---|---|---|---|
| tt, 28, 126 | as built | 1502.0 / 1539.3 ps | 63.8 ps | −7.3 / −25.0 ps | 21.7 ps | 14 | 1092.3, 910.2 mV (1102.5, 902.1) |
| tt, 28, 126 | bias_p and bias_n held by ideal sources at their idle levels | 1513.6 / 1537.1 ps | 29.7 ps | +19.8 / +6.2 ps | −3.4 ps | 2 | held |
| tt, 28, 126 | dly_bias's output branches four times (the change below) | 1503.1 / 1538.1 ps | 41.1 ps | +2.6 / −8.2 ps | 4.9 ps | 2 | 1096.0, 907.0 mV |
| tt, 28, 126 | output branches eight times | 1504.1 / 1537.5 ps | 36.4 ps | +8.0 / −0.7 ps | −2.8 ps | 1 | 1099.3, 906.0 mV |
| ss, 52, 103 | as built | 1498.8 / 1529.7 ps | 35.7 ps | +9.6 / −0.3 ps | 3.0 ps | 1 | 870.6, 1031.8 mV (893.9, 1026.1) |
| ss, 52, 103 | output branches four times | 1498.8 / 1529.7 ps | 34.0 ps | +11.4 / +3.1 ps | −2.8 ps | 1 | 874.1, 1029.5 mV |
| ff, 10, 30 | as built | 851.2 / 890.2 ps | 51.9 ps | −14.8 / −12.8 ps | 12.1 ps | 8 | 1294.5, 850.2 mV (1298.7, 847.3) |
| ff, 10, 30 | output branches four times | 854.8 / 887.3 ps | 35.9 ps | −9.7 / −1.2 ps | 2.7 ps | 1 | 1294.7, 847.6 mV |

The same tt deck split by block (edge 3 and 4, then settled, as built): dqs_rx 278.6 / 305.0 ps, then
276.4 / 301.7 ps, settled within ten edges; the line 1069.4 / 1073.6 ps, then 1092.3 / 1094.0 ps; the
clock splitter 132.2 / 142.9 ps, then 133.3 / 143.5 ps. Of the rise's 21.7 ps, the line moves 22.9 ps,
dqs_rx −2.2 ps and the splitter +1.1 ps; dqs_rx's fall stays 25 ps after its rise throughout. The line has no supply node of its own in the
bench (VDD_LINE is an ideal source), so supply droop plays no part in these runs.

## Cause

A read train's first edges kick the bias nodes: at tt, bias_p falls 10 mV and bias_n rises 8 mV within
three edges, which speeds the line, and both then creep back with a time constant of about 4 ns (seven
UI), so the line slows by 23 ps over the next 30 edges. The charge comes through the starving devices'
gate capacitance (MPB is 400/0.35 um and MNB 160/0.35 um in each of fifteen stages) when their drains
start to swing, and the only path that returns it is each node's diode, whose transconductance with the
nodes' total capacitance sets the slow recovery. With both nodes held by ideal sources the train settles
by its second edge and the spread falls from 63.8 to 29.7 ps, so the bias nodes carry all of the slow
settling; the rest of the spread is the rise-to-fall difference, and the first edge's own lag (the stage
tails of the note "Strobe line: bias kick and unfinished tails at the fast, hot, low-supply crossing").
The units' bottom plates were not probed separately, since holding the bias alone left nothing of the
slow part.

More decoupling on the nodes cannot shorten the settling: it lowers the kick but lengthens the recovery
in proportion, and that note found 16 times the present capacitance still let the nodes move 20 mV.

## Change

dly_bias's output branches are four times as strong: the bias_n diode MND and the bias_p diode MPD are
four devices each (mult=4), and every finger of both DACs (MDB, MD0 to MD3 with their switches MSB and
MS0 to MS3, and MDNB, MDN0 to MDN3 with MSNB and MSN0 to MSN3) is four devices. The currents and the
diodes grow together, so bias_p and bias_n sit where they did at every trim (the tt train's settled
delays moved by 1 ps), while each node's diode transconductance, and with it the speed of its recovery,
is four times larger. The reference loop and the mirror MPR and MNR are unchanged; pgate and ngate carry
four times the DAC gate load.

The price is current: dly_bias at tt, trim 28, draws 4.75 mA from VDD, against 1.44 mA before (8.6 mW,
once per byte). Eight times gave 9.15 mA for a further 4.7 ps of spread and was not taken.

The master shares the cell, so the lock moves with it: at tt dly_cal now locks at trim 29 (28 before),
from all three starts, with 34 trims spare above and 29 below; the delay bench runs below have the
figures.

## Rise to fall

With the change, at tt, code 126, the settled fall comes 35.0 ps after the rise: 25.3 ps in dqs_rx,
10.1 ps in the slicer's clock splitter (its fall, taken for the fall slicer's instant as the bench's
table does), and 0.4 ps in the line. Neither dqs_rx nor clk_split is a cell of the strobe line, so no
change was made for it here; the line's own part is near zero at this code. In the delay bench run at
tt below, the line's own settled fall comes 3.0 ps before its rise at code 160 and 1.4 ps before it at
code 126, so the 36.6 ps at code 160 is dqs_rx's 25.4 ps and the splitter's. The four-edge bursts still
give 33.0 ps (duty_error_ps), against 43 to 55 ps on the line at code 160 before the change.

## Numerics tried

`.option klu` on the tt deck with the change moved the slicer clock by up to 17.6 ps, although dqs_rx's
output agreed within 0.1 ps, and `.option bypass=1` on a master run moved its slicer clock by up to
0.26 ps for 15% less CPU. Neither is used: each moves a printed figure by more than its last digit.

## Delay bench on read trains

bench/delay.py keeps its four-edge bursts for the table (step, range, insertion, the supply steps) and
adds one read train from idle at each of codes 30, 103, 126 and 160 (the codes the lanes train to at ff,
ss and tt, and the top code), at the trim dly_cal found: 1 ns idle, one UI of low preamble, 40 edges one
UI apart, and back to idle one UI after the last fall. Each train is its own ngspice run from the
operating point, so its first edge follows a true idle. train_table.csv holds every edge's delay to out,
clk and the slicer clock.

The last two edges are kept out of the settled delays: the return to idle one UI after the last fall
reaches dqs_rx while that fall is still in the line (the path is more than two UI long), and it moves
the last fall by up to 9.4 ps (tt, code 103). They are printed as the last edge's error.

| Figure | Definition |
|---|---|
| trainC_settled_rise_ps, trainC_settled_fall_ps | mean sampling delay of each sense over the eight edges before the last two, at code C |
| trainC_spread_ps | the train's sampling delays after its first edge, last two included, max minus min over both senses |
| trainC_first_rise_error_ps, trainC_first_fall_error_ps | the first rise and first fall after idle less their settled delays (signed) |
| trainC_drift_ps | the third and fourth edges (a burst's measured pair) against their settled delays, the larger by size, signed |
| trainC_last_edge_error_ps | the last rise and fall against their settled delays, the larger by size, signed |
| trainC_settle_edges | the last edge before the final two that is more than 5 ps from its settled delay (0 for none) |
| train_spread_ps, first_edge_error_ps, train_drift_ps, train_last_edge_error_ps, train_settle_edges | the worst of each over the codes, by size |
| burst_first_edge_error_ps | the previous first_edge_error_ps: the bursts' first edge against their second of the same sense |

The sampling delay is the slicer clock sclk against the strobe's pin crossing; for a falling strobe it is
sclk's fall, as in the table's clock_fall, not sclkb's rise.

## Clock splitter loads

The bench's clock splitters were each loaded by 30 fF on both outputs and dqs_rx's clkb by an inverter.
In the slice (spice/rx_dq.sp, spice/des_tree.sp) the slicer splitter clocks one slicer from each output,
the tree splitter's inverted output clocks des_tree's half-rate div2 (one 0.84/0.42 inverter at its clock
input) and its other output drives nothing, and nothing hangs on dqs_rx's clkb. The bench now has two
slicer cells deciding a fixed input on the slicer splitter and the div2's input inverter on the tree
splitter's inverted output. div2 is drawn as its input devices because the delay bench's cell list in
signoff/dapod.toml does not include it.

## Runs of the delay bench

`signoff sim signoff/dapod.toml delay --corner tt -j 2` and the same with `--corner ff` (schematic, one
after the other, the bench's ngspice processes on two cores while the other six carried other work):

| Figure | tt | ff |
|---|---|---|
| trim, code_1ui, code_1p5ui, codes_per_ui (all three starts alike) | 29, 57, 108, 102 | 11, 49, 103, 108 |
| trim before the change (the note "Crossed corners") | 28 | 10 |
| master_runs, master_delay_ps | 42, 1205 ps | 60, 1229 ps |
| step_ps, range_ui, monotonic | 6.742 ps, 1.413 UI, 1 | 7.773 ps, 1.379 UI, 1 |
| insertion_ps, rx_delay_ps, rx_duty_error_ps | 669.3, 304.2, 26.44 ps | 605.4, 233.9, 35.58 ps |
| duty_error_ps, burst_first_edge_error_ps | 33.04, 27.02 ps | 35.81, 31.49 ps |
| supply_sensitivity, supply_step_ps | 1.459 %/%, 104.8 ps | 1.23 %/%, 85.8 ps |
| split rx / line / split at code 0; at code 80 | 19.6 / 29.7 / 3.9 ps; 19.8 / 61.3 / 5.3 ps | 14.0 / 26.3 / 2.9 ps; 13.8 / 48.9 / 4.6 ps |
| code 30: settled rise / fall, spread, first rise / fall, drift, last edge, settle edges | 902.6 / 933.2, 34.2, −1.7 / +3.5, −2.3, −0.4 ps, 0 | 830.8 / 864.2, 36.5, −10.3 / −0.8, +2.4, +0.7 ps, 1 |
| code 103 | 1332.8 / 1358.7, 38.0, −1.2 / −3.7, +2.7, +9.4 ps, 0 | 1243.5 / 1260.4, 45.6, −12.2 / −11.7, +7.6, +21.1 ps, 3 |
| code 126 | 1469.1 / 1504.6, 41.9, +2.0 / −6.0, +4.0, +2.3 ps, 2 | 1373, 1409, 51.9, −10.4 / −19.2, +9.2, +7.5 ps, 3 |
| code 160 | 1666.3 / 1702.9, 47.3, +19.5 / −12.3, +5.8, +5.0 ps, 3 | 1565 / 1597, 53.6, +3.4 / −23.9, +12.0, +9.4 ps, 3 |
| line alone at code 160, settled rise / fall | 1265.8 / 1262.8 ps | 1266.9 / 1242.9 ps |
| cpu_s (runtime_s) | 3,546 s (2,224 s) | 4,365 s (2,617 s) |

The tt train figures are recomputed from that run's train_table.csv with the bench's current
definitions (the run itself still took the last two edges into the settled means); the ff run printed
them as they stand. Every other figure is as the runs printed it.

At both corners the trains now settle to within 5 ps by their fourth edge, where at tt the line moved
21.7 ps over 30 edges before. What is left of the spread is the rise-to-fall difference (30 to 37 ps)
and, at ff, the last fall: the return to idle one UI after it reaches the line while the fall is still
in it, 21.1 ps at code 103. The first rise after idle at code 160, tt, is still 19.5 ps late: that is
the stage tails, not the bias (19.8 ps with the bias held, above). At ff the line's own fall is 24 ps
faster than its rise at code 160, and dqs_rx's fall 35 ps slower than its rise.

At ss the whole bench was not run. `python3 bench/delay.py --corner ss --codes 0,1,30,103,126,160
--no-supply` (standalone header, schematic) ran the full calibration, the table at those six codes and
the four trains, in 1,081 CPU s:

| Figure | ss |
|---|---|
| trim, code_1ui, code_1p5ui, codes_per_ui (all three starts alike) | 52, 60, 109, 98 (52 before the change) |
| master_runs, master_delay_ps | 19, 1203 ps |
| insertion_ps, range_ui, step between codes 0 and 1 | 777.4 ps, 1.463 UI, 4.737 ps |
| duty_error_ps, burst_first_edge_error_ps (six codes) | 53.14, 48.11 ps |
| code 30: settled rise / fall, spread, first rise / fall, drift, last edge, settle edges | 1021 / 1052, 37.5, +5.2 / +7.1, −4.7, +0.1 ps, 2 |
| code 103 | 1480 / 1512, 35.5, +11.2 / +3.7, −3.3, +1.8 ps, 1 |
| code 126 | 1623 / 1659, 40.6, +20.2 / +2.1, −3.3, +1.2 ps, 1 |
| code 160 | 1820 / 1869, 53.1, +47.8 / −4.5, −2.9, +2.1 ps, 1 |

At ss the first rise after idle is the largest error left: 47.8 ps late at code 160, where the trains
have settled by their second edge, so it is the stage tails and not the bias.

## CPU

The bench's CPU went up, not down, and the architecture's 15 minutes a corner is not met. The tt and ff
runs above took 3,546 and 4,365 CPU s, against 944 to 2,683 s for the bench before at the three corners
(earlier runs, a less loaded machine; 1,404 s at ff). What changed:

- The four trains add four runs of about 27 ns each.
- The slicer cells on the splitter cost 12% more per table run: one 20-code run at tt took 160 CPU s with
  them and 143 s with the 30 fF loads, run side by side on the same machine.
- Speculative master runs are gone: a trim run starts only one trim ahead of the search (two before), and
  a code chunk runs only when the search reaches it (the next chunk was started ahead before). The spare
  processes take the table, supply and train runs as soon as the first code is asked, since they need
  only the trim. At tt this left one unused master run of 42, where the previous scheme would have run
  44 for the same search.
- `.option klu` and `.option bypass=1` were tried and left out (above). No time step or settle time was
  changed.

The CPU of every ngspice run grows with the machine's load, so the figures of different runs compare
only roughly: one master run of the ss crossing's deck took 15.9 CPU s at one time and 9.0 s at another
on this machine. No run of the previous bench was made on the same machine at the same time, so how much
of the rise is the machine and how much the trains and the slicer loads is not known.

## Not run

- The trains through the channel and the pads; those are the model bench's.
- The byte's case with nine lines and the master on one bias.
- The whole delay bench at ss: its supply steps and its table at every code (the six-code check above).
- The crossings of the note "Crossed corners".
