# Dapod

Dapod is one DQ bit and its DQS strobe of a DDR4-style memory-controller PHY in SKY130. It runs at
1.6 Gb/s (625 ps UI) with pseudo-open-drain signalling to VDDQ = 1.2 V, on a 1.8 V core, each
supply 5% either way, over 0 to 100 °C. Writes leave through a half-rate latch-mux tree and a POD
driver of seven 240 ohm legs; reads come back edge-aligned with DQS and are sampled by two
StrongARM slicers against a trained reference.

What sets the design apart is its read strobe. Each DQ gets its own copy of the received strobe,
delayed by its own line, so deskew moves each bit's sampling clock and no DQ delay line is needed.
Each line is eight current-starved stages loaded by switched MIM capacitors, and `dly_bias` makes
the starving current proportional to the core supply, so that a stage's delay C·(VDD/2)/I would
stay nearly constant when the supply steps. The first cut does not hold that premise: its switches,
not its starving devices, set the stage current, and the strobe path moves 1.59% per 1% of supply
(DR-18). The transistor lane carries this strobe path.

```
 16b @100M  RTL 16:8    8b @200M  ser_mux2 tree      pod_driver        pad_esd      channel        bench DRAM
 wr_data -> tx_gearbox -> 8:4 -> 4:2 -> 2:1 -> predrive + 7 legs -> DQ pad ==== 150 mm ==== 1.0 pF, RTT 60
                          ck200   ck400   ck800                       |                       34 ohm driver
 DQS: ser_mux2 (1/0) on ck800 at 90 deg -> predrive + 7 legs -> DQS_T, DQS_C pads ====           |
                                                                      | ODT: 4/2/1 pull-up legs
 16b @100M  RTL 8:16    8b       des_demux2 tree    slicer x2  <------+ (DQ)
 rd_data <- rx_gearbox <- 2:4:8 <--------------- rise/fall <-- vref_ladder (VREF, decap)
                         div2 (reset while           ^
                         the gate is shut)     dly_line (8 x dly_stage) <- dqs_rx (gate) <- DQS pads
                                                     ^ dly_bias (starving current proportional to VDD)
```

## Results

The tables give what has been run. Each figure names the run that made it. All are from schematic
netlists with estimated wire loads (no block is drawn or extracted yet), and none is from the
behavioural model, which is not built yet. A short run proves no low error rate: the lane compares
254 bits at each corner (127 written, 127 read), which shows the path works, not a bit error rate.

The lane figures come from `make lane CORNER=tt`, `ss` and `ff`, run side by side on one 8-core
machine. CI runs the same bench at the three corners as bench `lane` of `signoff run`.

| Lane figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 bits compared, errors | 254, 0 | 254, 0 | 254, 0 |
| Read eye at the slicer input over 0.55 UI | 432 mV | 406 mV | 454 mV |
| Read eye centre, after the strobe crossing at the pad | 0.58 UI | 0.58 UI | 0.59 UI |
| Sample (slicer clock rise) after the eye centre | 0.02 UI | 0.05 UI | 0.06 UI |
| Strobe insertion, pad crossing to slicer clock | 997 ps | 1641 ps | 1025 ps |
| Write eye at the DRAM pin over 0.55 UI | 372 mV | 333 mV | 400 mV |
| DQ-DQS skew at the DRAM pin, mean and worst edge (DR-04) | -6.2, -34 ps | -8.3, -48 ps | -5.0, -25 ps |
| Write energy with termination and one eighth of the strobe | 10.4 pJ/bit | 9.9 pJ/bit | 11.0 pJ/bit |
| Codes: pull-up, pull-down, reference, delay | 31, 29, 35, 3 | 53, 55, 36, 17 | 9, 9, 35, 32 |
| UI simulated (probe, write, read), CPU seconds per UI | 367, 5.3 | 367, 4.8 | 367, 6.2 |
| Wall time of the write and read runs | 721 s, 887 s | 635 s, 829 s | 996 s, 934 s |

Row read_eye (at least 200 mV at ss) passes on the schematic with 406 mV. The specification holds it
in the lane with the extracted delay cell, which is not drawn yet, so it stays listed in
`signoff/pending`. Plots: `doc/plots/read_eye_tt.png` and `doc/plots/read_eye_ss.png`, the read eyes of the tt and ss
runs above. The sample lands after the eye centre at ss and ff because the delay pick adds the
delay bench's code increments, taken from bursts of two strobe cycles, to an insertion measured in
the lane, and the first-cut line is slower when it toggles without a pause
(`doc/notes/lane-ss-ff-attempt-2.md`).

| Block figure | Value | Run |
|---|---|---|
| Reference ladder, lowest and highest tap (DR-15) | 44.74% and 92.76% of VDDQ at tt, 1.14 and 1.26 V | `signoff run`, bench vref |
| Reference step, smallest and largest | 0.657 to 0.658% of VDDQ at every corner and both VDDQ limits | `signoff run`, bench vref |
| Slicer, 20 mV overdrive resolved | 285 ps at ss, 60% of VDDQ (limit 312.5); 247 ps worst of 20 mismatch samples at tt | `signoff run`, bench slicer |
| Strobe path insertion (dqs_rx and line at code 0) | 759 ps tt, 996 ps ss, 553 ps ff | the lanes' delay searches above |
| Delay line range and largest step (DR-06) | 1.92 UI and 26.3 ps at tt over codes 0 to 81; codes above 81 swallow strobe pulses | `python3 bench/delay.py --corner tt` |
| Delay line codes that pass a burst from idle | 0 to 79 at tt and ff (all asked), 0 to 44 at ss | the lanes' delay searches above |
| Strobe-path supply sensitivity (DR-11) | 1.59 %/% at tt, 1.58 %/% at ss, 1.39 %/% at ff over the codes searched (budget 0.5 %/%) | the lanes' delay searches above; VDD 5% down |
| Pad capacitance at VDDQ/2 | 200 fF at tt | an .ac run of one pad_esd |
| Channel loss at 800 MHz | 3.00 dB | `python3 channel/channel_check.py` |
| CI duration (DR-16) | 24 minutes on 8 cores with the lane at tt, ss and ff side by side (`signoff run` 1,413 s of it); the first cut's CI took 78 minutes with the lane at tt alone | `.ci/run` on a clean clone of the commit that removed the read_eye pending row, ending in SIGNOFF OPEN |

The first cut misses several budgets of the architecture, and the rows they feed stay open in
`signoff/pending`. The strobe delay line does not yet show the supply rejection that its design is
for (1.59 %/% against 0.5 %/%), its loaded stages do not finish their swing within half a strobe
period above about code 81 at tt and code 44 at ss, and the insertion at ss is 996 ps against
750 ps. The slicer's offset is about 24 mV at 3 sigma against 20 mV. The notes in `doc/notes/`
give each failure met so far with its cause and fix or its status.

## How the lane is run

`bench/lane.py` serves both `make lane` and the sign-off bench `lane`. It first picks its codes
by short searches on transistor runs at the same corner, since the training logic is not built yet:
the pull-up and pull-down trim by a binary search of one pod_leg at VDDQ/2
(`bench/leg_search.py`), and the reference code nearest the middle of the read swing
(`bench/vref.py`). For the delay code it runs the delay bench over codes 0 to 79 (`bench/delay.py`,
keeping the codes from 0 up to the first that swallows a strobe pulse) and, beside it, a short read
of the whole slice at code 0 (24 bits), which measures the strobe insertion through the channels and
the read eye's centre at the slicer input. The delay code is the lowest one whose delay over code 0
puts the slicer clock nearest that centre.

It then runs the whole slice twice, on two cores at once. The write run sends 127 bits of PRBS7
through the serialiser, driver, pad and channel into the bench DRAM model, which terminates them
with 60 ohm and 1.0 pF and samples them at its own strobe crossings against a fixed mid-swing
reference. The read run starts with the strobe undriven and the receiver gated, then the DRAM drives
a one-cycle preamble, two strobe cycles of discarded bits, the stored burst and six flush cycles
through 34 ohm with 60 ps edges. The read burst is compared from its first bit at the offset that
the measured strobe insertion predicts, and the offset found in the data is printed beside it. The
read drives the bits the DRAM stored; it starts with the bits sent, and a second read run follows
if the DRAM stored anything else. The transmit clocks are held still in the read run.

A run of the whole slice (3,950 device instances, 5,600 before grouping, and three channels)
costs 4.8 to 6.2 CPU seconds per simulated UI, so CI runs the lane at tt, ss and ff, each in about
30 minutes of wall time, side by side. Three changes brought it there from 25.5: the pads on the
kit's ESD diode variants, the driver legs that share enables and the seven dummy strobe loads as
instances with `m`, and the held clocks (`doc/notes/lane-ss-ff-attempt-2.md`). Every run folder
sets `ngbehavior=hs`, without which `m` on an instance replaces the kit devices' own multiplier
(`doc/notes/lane-instance-multiplier.md`). `doc/notes/lane-simulation-cost.md` gives the other
settings.

The slicer is a double-tail latch, a StrongARM variant with a separate latch stage: a plain
StrongARM took 355 to 436 ps at ss and 60% of VDDQ against the 312.5 ps row
(`doc/notes/rx-slicer-double-tail.md`).

## Commands

| Command | What it does |
|---|---|
| `make lane` | The transistor lane at the typical corner (`CORNER=ss` or `ff` for the others): 127 bits of PRBS7 written through the slice and channel into the bench DRAM model, read back through the receiver, and compared bit by bit. |
| `make test` | Builds the cell netlists from the xschem sources, runs the unit tests, then `signoff run signoff/dapod.toml`, whole. |

Both do their own set-up: they install the Python packages the benches import (numpy, scipy,
matplotlib and pytest) and build the cell netlists. The tools the project needs on the machine are
ngspice, xschem, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off. While rows stay open the run ends in SIGNOFF OPEN, and `signoff/pending` lists each
one with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block each |
| `spice/` | SPICE levels above the cells: ser_tree, pod_driver, dly_line, strobe_path (the byte load dqs_load), des_tree, rx_dq, slice |
| `channel/` | our RLGC channel model, its .ac bench and the loss and pulse checks |
| `bench/` | the bench DRAM model, block benches and the lane script |
| `tools/` | corner header writer, netlist repair and the lane measurements |
| `tests/` | unit tests; `tests/cases/` holds inputs we wrote |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table, design notes and plots |
