# Dapod

Dapod is one DQ bit and its DQS strobe of a DDR4-style memory-controller PHY in SKY130. It runs at
1.6 Gb/s (625 ps UI) with pseudo-open-drain signalling to VDDQ = 1.2 V, on a 1.8 V core, each
supply 5% either way, over 0 to 100 °C. Writes leave through a half-rate latch-mux tree and a POD
driver of seven 240 ohm legs; reads come back edge-aligned with DQS and are sampled by two
slicers (double-tail latches, a StrongARM variant) against a trained reference. The byte's
training logic (`rtl/`) and a behavioural model of the byte (`model/`) close the loops around it.

What sets the design apart is its read strobe. Each DQ gets its own copy of the received strobe,
delayed by its own line, so deskew moves each bit's sampling clock and no DQ delay line is needed.
Each line is eight current-starved stages loaded by switched MIM units, and every line is calibrated
against the clock as ZQ calibrates the legs: a master copy of the line at its top code (`dly_master`,
one per byte) is held at one clock period (2 UI) by `dly_cal`, which steps the 6-bit trim of
`dly_bias` from its strongest end, so a code is the same fraction of a UI at every corner and the
logic knows the codes per UI. The first cut rested on another premise, a starving current
proportional to VDD so that the delay C·(VDD/2)/I would hold when the supply steps; that did not
hold, since its switches and not its starving devices set the stage current (DR-18). The second
cut, built here on the drawn stage, locks at every corner (trims 58, 32 and 17 at ss, tt and ff, 108 to
120 codes per UI). The master's slicers sample ck800 through a replica of the master's own enable gate
and clock buffer, so the lock holds the line itself at one clock period, and the line reaches 1.25 to
1.35 UI of range at the lock. dly_bias holds one fixed reference current in its loop and switches its
trim at the output units, so a one-step trim change, across a range boundary too, settles to within a
quarter step in at most 24.4 ns, and its current moves at most 0.13% for 1% of VDD at the three
corners. dly_stage is the one block drawn: every bench simulates its extraction. The stage is still
partly switch-limited: 0.17 to 0.57% of delay per 1% of current against 0.8, and the strobe path moves
0.59 to 1.34% per 1% of core supply against 0.5.

```
 16b @100M  RTL 16:8    8b @200M  ser_mux2 tree      pod_driver        pad_esd      channel        bench DRAM
 wr_data -> tx_gearbox -> 8:4 -> 4:2 -> 2:1 -> predrive + 7 legs -> DQ pad ==== 150 mm ==== 1.0 pF, RTT 60
                          ck200   ck400   ck800                       |                       34 ohm driver
 DQS: ser_mux2 (1/0) on ck800 at 90 deg -> predrive + 7 legs -> DQS_T, DQS_C pads ====           |
                                                                      | ODT: 4/2/1 pull-up legs
 16b @100M  RTL 8:16    8b       des_demux2 tree    slicer x2  <------+ (DQ)
 rd_data <- rx_gearbox <- 2:4:8 <--------------- rise/fall <-- vref_ladder (VREF, decap)
                         div2 (preset: gate shut     ^
                         or strobe quiet)      dly_line (8 x dly_stage) <- dqs_rx (gate) <- DQS pads
                                                     ^ dly_bias (6-bit trim) <- dly_cal
 byte: dly_master = dly_line on ck800 + two slicers against ck800 and ck800q (1, 2 and 1.5 UI)
 ZQ pad -- 240 ohm bench resistor; zq_cal: replica pod_legs + zq_comp + VDDQ/2 divider <- zq_fsm
```

## Results

The tables give what has been run. Each figure names the run that made it and says where it comes
from: dly_stage extracted from its layout (capacitance only) with every other block from its
schematic netlist with estimated wire loads, the schematic alone where a run predates the drawn
stage, or the behavioural model fitted to block runs. A short run proves no low error rate: the lane
compares 254 bits at each corner (127 written, 127 read), which shows the path works, not a bit error
rate.

### Lane (extracted stage)

The lane takes its codes from training by `rtl/` on the model at the same corner (DR-21); the model's
master is placed at the slicers' decision, so training runs the trim that the transistor dly_cal locks
to (DR-29). It reads its 127 bits as one train of eight bursts behind the two-clock preamble, ending in a
half-clock postamble with no strobe edge after the data, and compares them at the slip and word offset
trained on the model (DR-27). The model is compared with the transistors on both slicers of DQ0, and the
worse margin error is the row's figure (DR-28). The figures come from bench `lane` in `.ci/run` on a
clean clone of the commit that brought the plots of the extracted stage (below, CI), the three corners
side by side with the other benches on one 8-core machine.

| Lane figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 bits compared, errors | 254, 0 | 254, 0 | 254, 0 |
| Bytes received from the read train, slip and offset trained / found in the data | 17 of 17; 0, 1 / 0, 1 | 17 of 17; 0, 1 / 0, 1 | 17 of 17; 1, 0 / 1, 0 |
| Row read_eye: eye at the slicer input over 0.55 UI (at least 200 mV at ss): transistors, model, error (row 20%) | 421.7, 429.2 mV, 1.8% | 398.2, 405.8 mV, 1.9% | 446.9, 454.5 mV, 1.7% |
| Sampling margin, rise slicer: transistors, model, error | 0.454, 0.466 UI, 2.6% | 0.430, 0.473 UI, 9.9% | 0.390, 0.438 UI, 12.2% |
| Sampling margin, fall slicer: transistors, model, error | 0.474, 0.443 UI, 6.5% | 0.430, 0.461 UI, 7.3% | 0.445, 0.469 UI, 5.5% |
| Margin error, worse slicer (row 20%) | 6.5% | 9.9% | 12.2% |
| Sample phase after the pad crossing, rise and fall slicer: transistors; model | 0.479, 0.509; 0.500, 0.523 UI | 0.455, 0.454; 0.476, 0.464 UI | 0.414, 0.468; 0.441, 0.472 UI |
| Rise slicer's sample against the read eye centre | 0.099 UI early | 0.123 UI early | 0.165 UI early |
| Strobe insertion at the trained code, pad crossing to slicer clock, rise and fall | 1549, 1568 ps | 1534, 1534 ps | 884, 918 ps |
| Write eye at the DRAM pin over 0.55 UI | 369 mV | 328 mV | 401 mV |
| DQ-DQS skew at the DRAM pin, mean and worst edge (DR-04) | -5.9, -35 ps | -7.9, -48 ps | -4.5, -26 ps |
| Write energy with termination and one eighth of the strobe | 10.4 pJ/bit | 9.9 pJ/bit | 11.1 pJ/bit |
| Read energy per bit: whole; termination (DQ, one eighth of DQS), line, dly_bias and dqs_rx (one eighth each), receiver and reference | 16.1; 4.72, 1.19, 7.98, 0.94, 0.39, 0.90 pJ | 14.7; 4.23, 1.07, 6.79, 1.51, 0.33, 0.81 pJ | 13.5; 5.18, 1.31, 4.75, 0.82, 0.48, 1.01 pJ |
| Codes trained on the model: pull-up, pull-down, reference, delay trim, delay | 23, 30, 37, 32, 123 | 38, 54, 37, 58, 92 | 5, 10, 37, 17, 24 |
| UI simulated in the write and read runs, CPU seconds per UI (budget 8) | 289, 3.1 | 289, 3.0 | 289, 3.3 |
| CPU of the model run, write run and read run; wall time of the write and read runs side by side | 436, 432, 469 s; 759 s | 338, 420, 460 s; 795 s | 394, 478, 480 s; 756 s |

Read energy counts every block on its own supply port over the read run: the termination of the DQ and
of one eighth of the strobe pair, the pads, and the byte's shared blocks (dqs_rx and dly_bias; the
master rests in a read) divided over its eight bits (DR-34, `doc/notes/lane-read-energy.md`). The line's MIM units swung at
800 MHz are the largest part, and the whole is above the 11 pJ/bit that the architecture expects
(listed). The
lane runs on views of pod_driver whose legs with equal inputs for the run are one instance
(`doc/notes/lane-driver-views.md`), at twice ngspice's default time-step tolerance
(`doc/notes/lane-sim-tolerance.md`). Row read_eye (at least 200 mV at ss) is met on the extracted stage.
Plot: `doc/plots/read_eye_ss_extracted.png`, the read eye of the lane at ss on the extracted stage
(`make layout`, which runs `signoff sim signoff/dapod.toml lane --corner ss` on the same tree:
398.2 mV, 0 errors in 254 bits); `doc/plots/read_eye_tt.png` is the first-cut lane at tt, not redrawn.

### Drawn delay stage

`layout/dly_stage.py` draws dly_stage with KLayout's Python, device for device as its schematic has it:
the twenty 3.3 × 3.3 µm MIM units in two rows of ten with their switch pairs in a row below and above,
the starving and switch devices below the array, taps, and every port labelled on metal
(`doc/notes/layout-dly-stage.md`). The GDS is built, never committed. signoff/dly_stage.toml checks it
on its own; every bench of signoff/dapod.toml simulates its extraction with the parallel fingers merged
into one device each (`tools/merge_fingers.py`, `doc/notes/layout-merged-fingers.md`).

| Figure | Value | Run |
|---|---|---|
| Sign-off of the drawn stage | SIGNOFF PASS: DRC clean in the kit's KLayout deck and Magic's full rules, LVS 64 devices and 26 ports matched, the planted layout fault caught by LVS | `signoff run signoff/dly_stage.toml` in `make layout` and in CI |
| Cell | 51.2 × 40.2 µm, 2,060 µm² | same |
| Wiring capacitance, whole cell | 336.8 fF | same |
| Row stage_step: largest delay one unit adds, ss, trim 0 (at most 25 ps) | 18.69 ps | bench `stage`, same, in CI |
| Line's fixed load in units at ss, trim 0 | 71.7 | same |
| Fixed wiring on out, against the schematic's 5 fF estimate | 36.4 fF, and 1.4 fF a unit to the bottom plates | `signoff extract signoff/dly_stage.toml dly_stage` |
| Bench stage CPU (plan: 2 minutes) | 82 s | same |

On the previous dly_bias at trim 0 the same bench gave 18.66 ps and 71.0 units on the extraction, and
18.24 ps and 55.1 units on the schematic less its wire estimate (`doc/notes/layout-stage-bench.md`).
`doc/design_review.rst` gives each estimated wire load against its extraction and the rows that moved.
Plot: `doc/plots/dly_stage_layout.png` (`make layout`).

### Blocks

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| ZQ codes pull-up, pull-down | 22, 29 | 38, 55 | 5, 10 | `signoff sim signoff/dapod.toml zq --corner C` (schematic) |
| Ron pull-up, pull-down after long ZQ (30.6 to 37.4 ohm) | 34.4, 34.4 ohm | 34.4, 34.3 ohm | 34.4, 34.2 ohm | same |
| RTT60 with four legs (54 to 66 ohm) | 60.2 ohm | 60.2 ohm | 60.2 ohm | same |
| Ron over ten mismatch samples, worst | pull-up 34.68, pull-down 34.80 ohm at any of the three corners | | | same, `--samples 10` |
| Long ZQ cycles (budget 448) | 384 | 384 | 384 | same |
| Delay trim found by dly_cal from trims 63, 0 and 32 (63 = most current) | 32 | 58 | 17 | bench `delay` on the extracted stage: `python3 bench/delay.py --corner C --dir build/delay/C --jobs 2` in `make layout`, the three corners side by side; ss and ff also in CI (same figures) |
| Codes at 1 UI and 1.5 UI, codes per UI | 46, 101; 110 | 52, 106; 108 | 41, 101; 120 | same |
| Row delay_step: largest delay step (at most 25 ps at ss) | 6.33 ps | 6.44 ps | 7.09 ps | same |
| Row delay_range: codes 0 to 160 (at least 1.0 UI at ff; 1.3 UI for the wrap) | 1.32 UI | 1.35 UI | 1.25 UI | same |
| Insertion, dqs_rx and line at code 0 (budget 750 ps at ss) | 735 ps | 835 ps | 664 ps | same |
| First edge after idle against the settled delay of a 40-edge read train, worst of codes 30, 103, 126, 160 (budget 10 ps) | 17.1 ps | 35.2 ps | 19.8 ps | same |
| Read train of 40 edges: spread of the sampling instants, edges to settle within 5 ps (worst code) | 41.4 ps, 3 | 39.0 ps, 2 | 50.1 ps, 3 | same |
| Rise to fall difference, short bursts | 28.2 ps | 37.2 ps | 35.2 ps | same |
| Strobe path, all supplies 5% down, worst used code (budget 0.5 %/%, 35 ps) | 1.03 %/%, 66.9 ps | 1.34 %/%, 112.5 ps | 0.59 %/%, 26.0 ps | same |
| Split at code 0: dqs_rx, line with dly_bias, clock splitters alone | 14.7, 24.4, 4.7 ps | 17.2, 35.9, 5.1 ps | 9.4, 9.2, 3.1 ps | same |
| Slicer, 20 mV resolved at 60, 70, 80% of VDDQ (row 312.5 ps at ss) | | 246, 216, 220 ps | | `signoff sim signoff/dapod.toml slicer --corner ss` (schematic) |
| Slicer, worst of 20 mismatch samples at 60 and 80% | 217, 221 ps | | | same at tt, `--samples 20` |
| Slicer offset, 3 sigma of seeds 1 to 20 as signoff draws them, at 60 and 80% (budget 20 mV) | 23.0, 25.0 mV | | | `python3 bench/slicer.py --offset --samples 20 --incm 0.6` (and `0.8`) |
| Reference ladder, lowest and highest tap (DR-15) | 44.74% and 92.76% of VDDQ at 1.14 and 1.26 V | | | `signoff run`, bench vref |
| Reference step, smallest and largest | 0.657 to 0.658% of VDDQ at every corner | | | `signoff run`, bench vref |
| Channel loss at 800 MHz | 3.00 dB | | | `python3 channel/channel_check.py` |

ZQ is calibrated by `rtl/zq_fsm.sv` in Icarus deciding on the transistor comparator's outputs, and
the delay trim by `rtl/dly_cal.sv` deciding on the transistor master's slicers. The drawn stage's fixed
load (71 units at ss against 55 on the schematic) shows as a longer insertion, a narrower range and a
stronger lock, not as a longer step: the range at ff, 1.25 UI, meets the specification's 1 UI but not the
1.3 UI that every wrap needs to land inside the line (listed). Plot: `doc/plots/delay_codes.png`, the
delay and its step against code at the three corners from the runs above.

### Strobe bias and trim steps

dly_bias's loop holds one fixed reference current, an lvt diode's Vgs across a resistor; the trim
switches groups of identical units at the output in four ranges, each group behind two series switches,
and a regulator holds the reference finger's drain at the units' (`doc/notes/strobe-bias-trim-and-supply.md`).
dly_cal waits SETTLE = 6 clk cycles after each trim step (its slicers are then read 50 ns after the
change, against 24.4 ns to a quarter step at the slowest condition) and 32 after a start, and the
sequencer waits 6 cycles after a re-trim before it re-centres (DR-31).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Stepped master runs: range boundary crossed down and back | 31/32 | 47/48 | 15/16 | bench `delay` as in Blocks |
| Decisions equal to the settled circuit's; lock of the stepped search equal to the settled lock | yes; 32 | yes; 58 | yes; 17 | same |
| Largest delay error at a decision, in steps and ps (a quarter step allowed) | 0.056, 1.0 ps | 0.068, 0.7 ps | 0.086, 2.0 ps | same |
| Bias current's supply sensitivity, worst trim and at the lock (at most 0.3 %/%) | 0.060, 0.037 %/% | 0.127, 0.087 %/% | 0.075, 0.068 %/% | same |
| Loop error fb − vref, worst trim | 4.9 mV | 4.7 mV | 6.4 mV | same |
| Trim span, largest step of current (n side) | 6.52, 3.82% | 6.47, 3.81% | 6.53, 3.82% | same |
| Cell supply current at the lock | 6.66 mA | 11.27 mA | 5.54 mA | same |

At the crossings (scratch decks of dly_bias alone with the byte's load, the note above) the loop error
stays within 8 mV and a one-step change settles within a quarter step in at most 24.4 ns everywhere;
the current moves 0.391 %/% with VDD at the fast, hot, low-supply crossing (trims 60 to 63) and 0.580 %/%
with ss transistors and low passives (trims 51 to 63), and a step down across a boundary first moves it
the wrong way by up to 0.36 step for about a nanosecond. Both stay listed with their attempts. The
cell draws 6.1 mA at tt and trim 28, against 4.9 mA for the previous cell.

### Receive path (schematic)

The receive tree hands each word of four strobe cycles over at the falling edge that ends its group
(DR-27, `doc/notes/rx-word-framing.md`), so a burst's last word arrives with no strobe edge after the
half-clock postamble. Its dividers are preset while the gate is shut and, by `strobe_quiet`, once the
delayed strobe has been low for a quiet time T_q, so the toggle of every read's preamble ends the first
group, however soon the read follows the one before (DR-32, `doc/notes/rx-quiet-preset.md`). T_q comes
from a copy of the lines' starving current charging one MIM unit, so it follows the UI that dly_cal
holds. The logic frames the bytes of each read train by count (below), and the model presets its group
count after the same quiet time.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Tree alone, 64 PRBS7 bits behind the toggle, then a 16-bit read one idle clk cycle later: bits checked, errors, words | 84, 0, 12 | 84, 0, 12 | 84, 0, 12 | `python3 bench/burst.py --tree --corner C` (bench/rx_tb.sp, dly_bias at the corner's lock), 134 to 142 CPU s a corner |
| Quiet time T_q after the last falling edge (2.0 to 5.0 ns needed), preset after the last word | 3.87, 2.94 ns | 3.20, 1.99 ns | 3.48, 2.75 ns | same |
| Dividers released before the next toggle's falling edge | 498 ps | 450 ps | 523 ps | same |
| Last sample settled before the word load, read swing / 20 mV (first read, earlier tree) | 275 / 237 ps | 355 / 324 ps | 218 / 183 ps | same, also with `--overdrive 0.02`, before the quiet detector |
| Isolated 16-bit burst through channel and pad: bytes, bits, errors at the trained slip and offset | 3 of 3, 16, 0 | | | `make burst` (codes trained by rtl/ on the model at tt, dly_stage extracted) |
| Gate probe, two bursts back to back: bytes, bits, errors | 5 of 5, 32, 0 | | | same |
| Two single bursts one idle clk cycle apart, gate open throughout: bytes, bits, errors | 3 + 3 of 3 + 3, 32, 0 | | | same |
| Delayed strobe edges while the gate is open, against expected (isolated, probe, gapped) | 18, 34, 36 of 18, 34, 36 | | | same |
| Preset between the two gapped reads: after the first's last falling edge, after its last word; release before the second toggle's fall | 3.95 ns, 2.97 ns; 476 ps | | | same |
| CPU of the three transistor runs (plan: 10 minutes) | 321 s (75, 113, 133 s) | | | same |

`make burst` trained the codes on the model at tt with the present logic (pull-up 23, pull-down 30,
reference 37, trim 32, delay 123, slip 0, offset 1); the whole target took 602 CPU s and 313 s of wall
time on two jobs. 80 bits were compared, which shows whole words arrive, not a bit error rate
(`doc/notes/rx-burst-bench.md`). The same gapped read on the tree before the quiet detector returned
3 + 2 bytes, the second burst's last word lost. The detector draws 4.3 to 6.2 µA a DQ while a train is
read (about 5 to 7 fJ/bit) and under 2.2 nA idle. Over trims 0 to 63 T_q stays within 2.0 to 5.0 ns at
ss and ff; at tt it does so within about 30 trim steps of the lock (trims 0 and 63 give 7.2 and 1.98 ns);
the crossed corners were not run with it.

`make scan` at tt (JOBS=4), on the schematic stage, the earlier dly_bias, the model's fit on four-edge
bursts and the logic before its size was cut, read one 16-bit burst on the receive path alone at every fourth delay code at
the trained reference (code 37): the transistors fail at codes 60 and 160 and the model's DQ0 at codes
68, 72 and 76, so the two rows agree on 36 of 41 points. The transistors cross the bit boundary about 12
codes (about 70 ps) earlier than the model, the offset that DR-28 puts in the model's strobe timing.
The row took 8,491 CPU s and the whole target 56 minutes of wall time.

### Logic and model

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Logic bench: failed checks, ZQ open flagged, unknowns after reset | 0, 1, 0 (100 cases, no listed miss) | | | bench `logic` (Verilator and Icarus, model parameters of `tests/cases/model_params_example.txt`), `python3 bench/logic.py --jobs 3`, 281 CPU s |
| Logic bench: two reads 0, 1, 2, 3, 4 and 5 idle clk cycles apart after training, PRBS and stored data, every bit checked | 19 cases, 58,368 bits, 0 errors, 0 words missing; slip and offset 1/0, 0/0 and 0/1 covered (every setting the bench trains) | | | same |
| Row strobe_margin: worst bit over the drift run (at least 0.17 UI), the shared logic | 0.297 UI (DQ1) | 0.249 UI (DQ7) | 0.348 UI (DQ0) | bench `model` in CI: model fitted to block runs (dly_stage extracted) and read trains, training and drift by the present rtl/ |
| Where the worst margin falls | step 201, 100 °C, VDD 1.71 V | step 201, 100 °C, VDD 1.71 V | step 68, 34 °C | same |
| Wraps in the drift run, drift steps with a fail flag | 3, 0 of 208 | 0, 0 | 4, 0 | same |
| Model's dly_cal lock, transistor dly_cal lock (searched in the model bench) | 32, 32 | 58, 58 | 17, 17 | same |
| Locks over the grid (0 and 100 °C, nominal and low supplies) | 32 to 34 | 49 to 58 | 17 | same |
| Line range at the lock in the fit | 1.36 UI | 1.42 UI | 1.24 UI | same |
| Slicer offset in the model: 3 sigma of seeds 1 to 20 at the read swing's middle | 23.1 mV | 24.2 mV | 23.7 mV | same |
| Margin after training; PRBS errors in the drift run | 0.411 UI; 0 | 0.426 UI; 0 | 0.382 UI; 0 | same |
| Model bench CPU and wall time (three jobs, beside the rest of CI) | 580 s, 674 s | 575 s, 684 s | 588 s, 686 s | same |

The model times the strobe path on read trains through the DRAM's driver, channel and pads at the
transistor lock, and carries each train's settling edge by edge and its spread in the margin
(`doc/notes/model-strobe-trains.md`); dly_bias's output branches, four times stronger, let a train's
kick on the bias recover in two edges (`doc/notes/strobe-train-settling.md`). The worst margin of
the drift run comes at the 5% core supply step at 100 °C, before the next re-trim. Row strobe_margin was
missed at ss (0.158 UI) until two changes: the references of dly_bias and dqs_rx no longer follow VDD,
and the logic's reference search no longer splits its run of references at a bit whose pass run is
clipped at the line's end (it had set the reference at 52 where its own margin map centres at 37,
`doc/notes/logic-reference-clipped-pass.md`, `doc/notes/strobe-margin-ss.md`). The measured slicer
offset (DR-30) is in the figures; the slicer's offset trim is not built.

Reads come back whole after any gap. rx_gearbox's FIFO keeps its pointers across bursts and gate
closings, and `rx_framer` frames each train by count: each read's gate slot arms one burst, a slot one
clk cycle after the one before continues its train, the first byte of a train (its preamble toggle's) goes
to the history and two bytes make a word, and a train ends with its last word, not on the gate's tail. A
gate that shuts on a train short of bytes (a gate probe opened too late) ends it once the FIFOs are
empty. The TRAFFIC register gives a number of trains and the idle clk cycles between them
(`doc/notes/logic-gapped-reads.md`, `doc/notes/logic-registers.md`).

Isolated read bursts come back whole: before training the sequencer sets the DRAM to a two-clock
read preamble with one toggle, whose falling edge samples the first bit of a DQ that the strobe
insertion has slipped by one bit (`doc/notes/logic-isolated-bursts.md`). A re-centring that loses a
tracked edge after a jump sweeps again as in training (`doc/notes/logic-recentre-jump.md`).
On the shared logic the drift run's worst margins are 0.297, 0.249 and 0.348 UI at tt, ss and ff, against
0.297, 0.244 and 0.345 UI on the logic before it (CI runs of each); the longer re-centring costs no margin
that the run shows. The drift run's worst bit takes the 5% core step at 100 °C, which moves the strobe path by more than
the architecture's 35 ps. At ff the line has 1.24 to 1.25 UI of range at the lock, under the 1.3 UI that
the architecture asks for every wrap; the drift run's four wraps there still landed inside the line,
and no maintenance at any corner ends with train_fail (`doc/notes/strobe-master-replica.md`,
`doc/notes/model-drift-supply-step.md`). The margins are model estimates from one run of 208 steps.
Plots from the model at tt: `doc/plots/training_trace.png` (drift run) and `doc/plots/margin_map.png`
(reference code against delay code), both from earlier models of the first cuts and not redrawn; the
training trace there shows maintenances ending in train_fail, which the drift runs above do not.

### Logic size, flow and sequencer budgets

The byte's logic keeps per bit only what a bit needs of its own (codes, slip, offset, window edges, its
receive path and PRBS check) and shares the rest: one centring engine that the bits take in turn, one
reference-row evaluator over per-bit point counters, the word alignment on the receive paths' own shift
(one offset a train), one PRBS generator and train queue for the byte, and a margin scan that stores one
bit's row (`doc/notes/logic-size.md`). A plain Yosys mapping of rtl/ (read_slang, flattened, typical
sky130hd Liberty) gives 15,201 cells with 3,434 flops, against 38,522 and 5,161 before; the pipeline stages
that the slow corner needs (`doc/notes/logic-timing.md`) are counted in it.

The logic goes through the stock OpenROAD flow for sky130hd (`make flow`, bench `flow`:
`flow/run_flow.sh` with `flow/config.mk` and `flow/dapod.sdc`; `doc/notes/flow-trials.md`). The flow
repairs at the kit's slow and fast Liberty (ss_100C_1v60, below the specification's 1.71 V, and
ff_n40C_1v95), and bench `flow` times the routed design with OpenSTA at each, one corner a session, with
the 5% derate. clk (10 ns), clk2x (5 ns) and each DQ's rx_clk (5 ns) are clocked; each rx_clk reaches
clk2x only through its FIFO's entries and Gray write pointer, each held to one clk2x period.

| Figure | First routed run on the shared logic | The logic as committed |
|---|---|---|
| Run | `python3 bench/flow.py` before the timing fixes, NUM_CORES 4 beside other work | `python3 bench/flow.py`, stopped after global routing beside other work; bench `flow` in CI |
| Cells synthesised, routed (standard cells but tap, fill and decap) | 15,970, 20,021 | 17,245, 19,265 |
| Core area | 0.421 mm² | 0.464 mm² |
| Setup slack slow, fast (rows, at least 0) | −13.19, +0.31 ns | −0.32 ns on 41 endpoints after the repair that follows global routing; in CI −0.144, +0.360 ns |
| Hold slack slow, fast (rows, at least 0) | +0.48, +0.10 ns | +0.292, +0.113 ns |
| Route and antenna violations after detailed routing (rows, 0) | 0, 0 | 0, 0 |
| CPU, wall | 4,842 s, 26.7 min | 4,645 s, 27.7 min in CI beside the simulations |

The flow's trials (`doc/notes/flow-trials.md`) ran 20.1 minutes on 8 threads beside other work at 20,238
routed cells. Setup at the slow corner is the one row the logic misses: the reference search's evaluator
and the FIFOs' read-pointer step are still one cycle long each at ss_100C_1v60 (`doc/notes/logic-timing.md`,
two recorded attempts; listed). No run of the flow alone on an idle machine was made.

Sharing lengthens the centring, the word alignment and the re-centring. The sequencer's budgets in clk
cycles, with the cycles each phase took in the logic bench's nominal and re-trim cases (model, `python3 bench/logic.py --jobs 3`):

| Phase | Budget | Logic bench | Time-out |
|---|---|---|---|
| long ZQ | 2 × 7 steps × 32 = 448 | 386 | 896 |
| short ZQ | 64 | 30 | 128 |
| reference search | 74 codes × 42 points × 12 ≈ 37,300 | 37,313 | 72,000 |
| centring on 0x55, on PRBS | 8 bits × 161 codes × 12 ≈ 15,500 each | 15,469 each | 30,800 |
| word alignment | 16 offsets × 12 = 192 (one train before) | 200 | 384 |
| re-centring | 8 bits × 34 points × 12 ≈ 3,300 (2,000 before) | 3,277 | 6,600 |
| training, phases 1 to 7 | | 69,904 (42,663 before) | |

A re-centring now lasts 33 µs against 4 µs, during which the drift run's fastest ramp (0.5 °C per
200 µs maintenance interval) moves the temperature by 0.08 °C; the drift run moves temperature and
supply between maintenances, and its margins at each corner are in the table above.

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges
allow (`doc/notes/crossed-corners.md`): ss at 0 °C; ff at 100 °C with VDD 1.71 V and VDDQ 1.14 V;
ss transistors with low resistors and capacitors; ff transistors with high ones. Two blocks failed
there and were mended: the slicer took 317 ps at ss and 0 °C (latch widened: 267 ps), and the
pull-up leg could not reach 240 ohm at ss and 0 °C, where ZQ pinned its code (pull-up widened from
1.67:1 to 1.81:1 of conductance: code 57 of 63, ZQ 34.4 ohm). The reference ladder, the receive and
write paths and ZQ pass at every crossing. The delay bench and the model bench then ran at the first two crossings (`signoff sim
signoff/dapod.toml delay|model --corner ss --at temp=0`, and `--corner ff --at temp=100 --at vdd=1.71
--at vddq=1.14`). Every row held there: step 7.3 and 8.4 ps, range 1.50 and 1.37 UI, dly_cal locked at
trims 54 and 6 from every start, strobe margin 0.200 and 0.303 UI with no train_fail in the drift run.
What missed are architecture budgets that the locked corners miss too, all listed in `signoff/pending`:
insertion 756.6 ps at ss and 0 °C, first edge after idle 72.8 ps and rise to fall 86.5 ps at the fast,
hot, low-supply crossing (the bias nodes kick by 34 to 46 mV in a burst,
`doc/notes/strobe-bias-kick-and-tails.md`), supply step 167 ps at ss and 0 °C, and the model's lock 3
trim steps from the transistor lock at ss and 0 °C. Those runs were on the earlier dly_bias, dqs_rx
and reference search, and the model's fit on four-edge bursts with the 20 mV offset budget; the
crossings were not run again on the read-train fit, the supply-stable references, the present dly_bias or
the drawn stage, except dly_bias alone (Strobe bias and trim steps, above). The passives crossings of the
delay and model benches and the lane at any crossing were not run.

### Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project; its row is
rerun there at every corner and must fail. The figures are those of signoff's fault runs in the CI run
below.

| Fault | Slip | Row | Figures of the row with the fault |
|---|---|---|---|
| driver_leg_multiplier | pod_driver's grouped write-only legs at m=2 instead of m=3 | ron_pu | 40.15, 40.12, 40.15 ohm at tt, ss, ff: caught |
| logic_swap_for_slip | rx_gearbox swaps the bits of a strobe cycle instead of slipping one bit | logic_bench | 14 failed checks: caught |
| zq_divider_ratio | zq_cal's VDDQ/2 divider off ratio | ron_pu | 42.58, 42.54 ohm at tt, ss; at ff the search pins and the driver keeps codes 32, 32: 25.86 ohm with zq.cal_failed = 1: caught |
| dqs_rx_driver_width | dqs_rx's clock driver pull-down drawn at a third of its width, so the strobe falls late | strobe_margin | 0.188, 0.183, 0.257 UI at tt, ss, ff (model), against 0.297, 0.244, 0.345 UI without it: not caught, listed in `signoff/pending` |
| layout_upper_plates_unmirrored (signoff/dly_stage.toml) | the via2 from each switch to its unit's bottom plate drawn without the upper row's mirror, so units 10 to 19 lose their switches | LVS of the drawn stage | LVS mismatch: caught |

The dqs_rx fault still costs about a tenth of a UI at tt, as before, but the margin without it has grown
with the present dly_bias, whose current follows VDD far less, so the drift run's 5% core step takes less
(`doc/notes/faults-model-row.md`). It stays in the configuration as it is. The zq bench measures the
driver at the codes a pinned calibration keeps and prints zq.cal_failed beside the figures, so a slip
that pins the search still gives a figure (`doc/notes/faults-zq-divider.md`). The model bench sees the
strobe path through dqs_rx, dly_bias, the line and the clock splitter's true output, so a fall slicer
clocked from the wrong output of clk_split would move no model figure (`doc/notes/faults-model-row.md`).
The stage's schematic unit capacitor fault is gone: no bench simulates that schematic now
(`doc/notes/faults-no-figure.md`).

### CI

`.ci/run` on a clean clone of the commit that brought the plots of the extracted stage (empty HOME, the
shared folder beside it, nothing else running, 8 cores) took 1,495 s (25 minutes) and ended with
SIGNOFF PASS on signoff/dly_stage.toml and SIGNOFF OPEN on signoff/dapod.toml (the flow's rows and the
dqs_rx fault open): 11,133 CPU s of user time, unit tests 160 s, dapod's spec 1,221 s and faults 269 s,
dly_stage's whole run about 220 s beside them. Each bench prints its CPU; against the architecture's
verification table (CPU at one corner; all from that run but the delay bench at tt, from `make layout`):

| Bench | Plan | tt | ss | ff |
|---|---|---|---|---|
| zq | 1 min | 39 s | 38 s | 45 s |
| vref | 1 min | 17 to 18 s | 13 s | 17 s |
| slicer | 0.5 min | 4.8 to 5.3 s a sample | 5.0 to 5.2 s | |
| delay | 20 min | 1,084 s | 1,110 s | 1,586 s |
| model | 15 min | 586 s | 564 s | 608 s |
| lane, with its model run | 40 min | 1,338 s | 1,220 s | 1,354 s |
| logic | 10 min, no corner | 299 to 302 s (100 cases, two CI runs of the present logic that did not finish) | | |
| stage (signoff/dly_stage.toml) | 2 min | | 82 s | |
| burst (make target, not in CI) | 10 min | 321 s, its three transistor runs (602 s with the training) | | |
| flow | 20 min on 8 cores | 26.7 min and 4,842 CPU s on four cores beside other work (first routed run on the shared logic); not yet measured alone or in a whole CI run | | |

Two CI runs of the shared logic with the flow were started and did not finish here: in the first the flow
bench ran on one thread (signoff runs its benches with OMP_NUM_THREADS=1, which nproc honours; the flow
script now counts the machine's cores) and was stopped after 34 minutes, in detailed routing; the second
was still in the flow's placement 17 minutes in, beside the simulations at a load of about 22. In them the
unit tests (736) passed, dly_stage signed off (SIGNOFF PASS), and the lane, model, logic, zq and delay
benches gave the figures above; whether a whole run keeps within 60 minutes with the flow is not known yet.

The delay bench at ff is over its plan by its trim search, one master run a trim from 63 down to the
lock at 17 (574 s of it in CI, `doc/notes/delay-bench-cost.md`); it is listed. The architecture aims
at 30 minutes for the whole run.

The circuits still miss several budgets of the architecture, each listed in `signoff/pending` with
its figure: the delay stage's starving (DR-18), first-edge error, supply sensitivity, range against
1.3 UI at ff and insertion; dly_bias's supply sensitivity at two crossings and its wrong-way kick across
a range boundary; the read energy against the expected 11 pJ/bit; and the slicer's offset. The notes in
`doc/notes/` give each failure met so far with its cause and fix or its status.

## How the lane is run

`bench/lane.py` serves `make lane`, the sign-off bench `lane` and, with `--model`, the sign-off bench
`model`. As the lane it first runs the model bench at the same corner in its own folder on four jobs
(block runs, read trains, the fit and training by `rtl/` at the corner's temperature and supplies; the
drift run is left to bench `model`), and
takes DQ0's codes from that training: pull-up and pull-down from `zq_fsm`, the reference from
`vref_search`, the trim from `dly_cal` and the delay code from `read_centre`. It searches no code of its
own (DR-21).

It then runs the whole slice twice, on two cores at once. The write run sends 127 bits of PRBS7
through the serialiser, driver, pad and channel into the bench DRAM model, which terminates them
with 60 ohm and 1.0 pF and samples them at its own strobe crossings against a fixed mid-swing
reference. The read run starts with the strobe undriven and the receiver gated and held in reset.
The gate opens, and the receiver leaves reset, in the quiet clock of the two-clock preamble with one
toggle that the sequencer selects. The DRAM then drives the 127 bits as one train of eight
back-to-back 16-bit bursts (the last bit continues the PRBS7 sequence) through 34 ohm with 60 ps
edges, and ends it as a DRAM does: a half-clock postamble, then DQS and DQ released together, with
no strobe edge after the data. The bytes that the receive tree hands over are formed into words as
rx_gearbox forms them, at the slip and word offset that `rtl/` trained on the model at the corner,
and compared with the bits sent; the best of the sixteen alignments in the data is printed beside
the trained one. The read drives the bits the DRAM stored; it starts with the bits sent, and a
second read run follows if the DRAM stored anything else. The transmit clocks are held still in the
read run, and the write run's driver is enabled 1 ns in and cut 2.5 ns after the last strobe edge. The
slice leaves zq_cal out: ZQ has its own bench, and the lane drives the codes. Each run takes the view of
pod_driver that suits it, with the legs whose inputs are equal for the run as one instance (all seven
legs driving in the write, four and three terminating in the read).

Every block of the slice has its own supply port, so the lane prints write energy and read energy per
bit by block. Read energy counts the termination of the DQ and one eighth of the strobe pair's, the
pads, the line and receiver of the DQ, and the byte's shared blocks (dqs_rx and dly_bias) divided over
eight bits. The master is not in the slice: its clock is gated outside calibration and re-trims, so in
a read it costs only its share of dly_bias's current, which the dly_bias part holds.

Last, the lane compares the model with its own read at the same codes (`compare_with_lane` in
`bench/model_flow.py`): the eye height over 0.55 UI at the slicer input, and the sampling margin, the
distance from the slicer clock's phase to the nearer edge of the eye at the reference, both measured
by the same functions on the model's waveform and on the transistors'. The margin is taken for the
rise slicer and for the fall slicer, each at its own clock's phase after the pad crossing of its edge.
The transistor reference is the ladder's output averaged over the burst. It prints lane.eye_error_pct
and lane.margin_error_pct, the worse of the two slicers, each in percent of the transistor figure.

Every run folder sets `ngbehavior=hs`, without which `m` on an instance replaces the kit devices'
own multiplier (`doc/notes/lane-instance-multiplier.md`). `doc/notes/lane-simulation-cost.md` gives
the other settings.

The slicer is a double-tail latch, a StrongARM variant with a separate latch stage. A plain
StrongARM took 355 to 436 ps at ss and 60% of VDDQ against the 312.5 ps row, and one with a PMOS
input pair, which suits the 60 to 80% common mode, 363 to 386 ps at best over 40 sizings
(`doc/notes/rx-slicer-double-tail.md`, `doc/notes/rx-slicer-strongarm-pmos.md`).

## Training logic and model

`rtl/` holds the byte's logic in synthesisable SystemVerilog, one module a file: the sequencer
`dapod_ctrl` (delay calibration, long ZQ, read gate, reference search, read centring on 0x55, word
alignment and centring on PRBS, then periodic short ZQ, one re-trim step and re-centring), `dly_cal`,
`zq_fsm`, `gate_train`, `gate_timer`, `vref_search` with `width_track`, `read_centre` with `window_track`,
`train_queue`, `train_check` with `prbs7`, `margin_scan`, the gearboxes and `rx_framer`, `dly_decode`, the
registers (`doc/notes/logic-registers.md`) and the top `dapod_top`. `model/` plays
the PHY and the DRAM side of the byte at `dapod_top`'s ports, as equations
(`doc/notes/model-equations.md`): eight DQ with up to 150 ps of skew, the strobe delay against code,
trim, temperature and supply, the master, the legs and ZQ, the reference, and the channel as its
pulse response. Bench `model` fits it to block runs at 0 and 100 °C and at the nominal and low
supply of the corner, and to read trains of 40 edges through the DRAM's driver, channel and pads at the
transistor lock (the settling law and the spread, played edge by edge; the master at the slicers'
decision; the slicer offset from twenty mismatch seeds; `doc/notes/model-strobe-trains.md`,
`doc/notes/slicer-offset-in-model.md`), trains the byte with the RTL on it and runs the drift (0 to 100 °C at 0.5 °C per
re-centring, each supply stepped to its low limit, a re-trim with each short ZQ). Bench `logic` runs
the self-checking Verilator bench around the model and the Icarus reset test.

## Commands

| Command | What it does |
|---|---|
| `make lane` | The transistor lane at the typical corner (`CORNER=ss` or `ff` for the others): 127 bits of PRBS7 written through the slice and channel into the bench DRAM model, read back through the receiver, and compared bit by bit. |
| `make test` | Builds the cell netlists from the xschem sources and the drawn stage's GDS and extraction, then runs the unit tests, `signoff run signoff/dapod.toml` and `signoff run signoff/dly_stage.toml` side by side, each whole. |
| `make layout` | Draws dly_stage, signs it off on its own (DRC, LVS, bench stage, its layout fault) and extracts it, then runs the lane at ss and the delay bench at tt, ss and ff on the extraction side by side, and plots the layout, the read eye at ss and the delay against code (`doc/plots/`). About 16 minutes on 8 cores. |
| `make zq` | Long ZQ calibration by `zq_fsm` on the transistor comparator, then Ron and RTT60, at `CORNER`. |
| `make delay`, `make stage` | The delay bench (trim by `dly_cal`, the stepped master runs, every code, supply split, dly_bias alone, read trains) on the extracted stage and the one-stage bench's current search on the schematic, at `CORNER`. |
| `make logic` | The logic bench and the reset test. |
| `make flow` | The logic through OpenROAD-flow-scripts for sky130hd (`flow/run_flow.sh`), then the routed design timed at the slow and fast corners; `LANES=2` or `4` for a smaller trial build. About 20 minutes on 8 cores. |
| `make drift` | The model bench at `CORNER` with the training trace (`doc/plots/training_trace.png`). |
| `make burst` | The receive path alone at `CORNER` (tt by default) at the codes trained on the model: an isolated 16-bit read burst, a two-burst gate probe and two single bursts one idle clk cycle apart, each read behind the two-clock preamble and ending in the half-clock postamble, every word read and compared (`CODES=file` takes the codes from a file, `JOBS` the runs at once). |
| `make scan` | The margin map of the byte from the model (`doc/plots/margin_map.png`), then the reference row on the transistor read path: every fourth delay code at the trained reference, each a short read burst of the receive path alone, side by side on `JOBS` cores, compared with the model's row. |

Both `make lane` and `make test` do their own set-up: they install the Python packages the benches
import (numpy, scipy, matplotlib and pytest) and build the cell netlists. The tools the project
needs on the machine are ngspice, xschem, Icarus Verilog (iverilog, vvp, and ngspice's d_cosim code
model), Verilator 5, KLayout with its Python module (`PYTHON_EXE`), Magic and Netgen, Yosys and OpenROAD
with OpenROAD-flow-scripts (`FLOW_HOME`), the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off
command (the flow's constraints source its `sdc.tcl` from /opt/signoff). Only a run
whose last line reads SIGNOFF PASS is signed off. While rows stay open the run ends in SIGNOFF OPEN,
and `signoff/pending` lists each one with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block each |
| `layout/` | the layout script of dly_stage, the one block drawn |
| `spice/` | SPICE levels above the cells: ser_tree, pod_driver, dly_line, dly_master, strobe_path (the byte load dqs_load), des_tree, rx_dq, zq_cal, slice |
| `rtl/` | the byte's training logic; `rtl/bench/` its Verilator and Icarus benches |
| `flow/` | the OpenROAD flow script of the logic, its configuration, constraints and hook scripts |
| `model/` | the behavioural model of the byte and its parameter reader |
| `channel/` | our RLGC channel model, its .ac bench and the loss and pulse checks |
| `bench/` | the bench DRAM model, block benches, the model flow and the lane script |
| `tools/` | corner header writer, netlist repair, the extraction's finger merge, the lane measurements and the plot scripts |
| `tests/` | unit tests; `tests/cases/` holds inputs we wrote, `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the configurations of the slice and of the drawn stage, and the pending list |
| `doc/` | design review table, design notes and plots |
