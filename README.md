# Dapod

Dapod is one DQ bit and its DQS strobe of a DDR4-style memory-controller PHY in SKY130. It runs at
1.6 Gb/s (625 ps UI) with pseudo-open-drain signalling to VDDQ = 1.2 V, on a 1.8 V core, each
supply 5% either way, over 0 to 100 °C. Writes leave through a half-rate latch-mux tree and a POD
driver of seven 240 ohm legs; reads come back edge-aligned with DQS and are sampled by two
StrongARM slicers against a trained reference.

What sets the design apart is its read strobe. Each DQ gets its own copy of the received strobe,
delayed by its own line, so deskew moves each bit's sampling clock and no DQ delay line is needed.
The line's delay is set by a poly resistor and MIM capacitors rather than by transistor speed:
`dly_bias` makes a starving current proportional to the core supply, so a stage's delay
C·(VDD/2)/I stays nearly constant when the supply steps. The transistor lane carries this strobe
path.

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

The table gives what has been run. Each figure names the run that made it; all are from
schematic netlists with estimated wire loads (no block is drawn or extracted yet), and none is from
the behavioural model, which is not built yet. A short run proves no low error rate: the lane
compares 254 bits (127 written, 127 read), which shows the path works, not a bit error rate.

| Figure | Value | Run |
|---|---|---|
| Lane, PRBS7 bits compared and errors (tt) | 254 compared (127 written, 127 read), 0 errors | `signoff run` in CI, bench lane, tt |
| Read eye at the slicer input over 0.55 UI (tt) | 432 mV, centred 0.58 UI after the strobe crossing at the pad; sampled at 0.68 UI | same run (plot: `doc/plots/read_eye_tt.png`) |
| Write eye at the DRAM pin over 0.55 UI (tt) | 372 mV | same run |
| DQ-DQS skew at the DRAM pin, write (DR-04) | -6.3 ps mean, -34 ps worst edge (DQS early) | same run |
| Write energy with termination and one eighth of the strobe (tt) | 10.4 pJ/bit (DQ alone 7.9, both strobes 20.0) | same run |
| Codes picked on block runs (tt) | pull-up 31, pull-down 29 (leg 240.6 and 239.8 ohm), reference 35 (0.813 V), delay 7 | same run |
| Strobe insertion, pad crossing to slicer clock, in the lane (tt) | 1052 ps | same run |
| Lane cost (tt) | 312 UI simulated in two runs, 7,971 CPU seconds | same run |
| Write at ss: errors, write eye, DQ-DQS skew, energy | 0 of 127, 332 mV, -8.3 ps (worst -48), 9.9 pJ/bit | write run of `bench/lane.py` with codes 53, 55, 36, 26 from the ss block benches |
| Write at ff: errors, write eye, DQ-DQS skew, energy | 0 of 127, 400 mV, -4.9 ps (worst -25), 11.0 pJ/bit | write run of `bench/lane.py` with codes 9, 9, 36, 36 from the ff block benches |
| Read at ss and ff | not finished: the ss read ran at 0.3 to 0.6 ns a minute and was stopped at 8 ns; the ff read stopped at its first time point (timestep too small) | `doc/notes/lane-ss-ff-attempt-1.md` |
| Reference ladder, lowest and highest tap (DR-15) | 44.74% and 92.76% of VDDQ at tt, 1.14 and 1.26 V | `signoff run`, bench vref |
| Reference step, smallest and largest | 0.657 to 0.658% of VDDQ at every corner and both VDDQ limits | `signoff run`, bench vref |
| Slicer, 20 mV overdrive resolved | 285 ps at ss, 60% of VDDQ (limit 312.5); 247 ps worst of 20 mismatch samples at tt | `signoff run`, bench slicer |
| Strobe path insertion (dqs_rx and line at code 0) | 759 ps tt, 996 ps ss, 553 ps ff | `python3 bench/delay.py --corner C` |
| Delay line range and largest step (DR-06) | 1.92 UI and 26.3 ps at tt over codes 0 to 81; codes above 81 swallow strobe pulses | `python3 bench/delay.py --corner tt` |
| Strobe-path supply sensitivity (DR-11) | 1.59 %/% at tt over all codes, 1.61 %/% over codes 0 to 44 (budget 0.5 %/%) | `python3 bench/delay.py --corner tt`, and the CI lane's delay search; VDD 5% down |
| Channel loss at 800 MHz | 3.00 dB | `python3 channel/channel_check.py` |
| CI duration (DR-16) | 78 minutes on 8 cores, most of it the tt lane's read run | `.ci/run` on a clean clone, ending in SIGNOFF OPEN |

The first cut misses several budgets of the architecture, and the rows they feed stay open in
`signoff/pending`. The strobe delay line does not yet show the supply rejection that its design is
for (1.59 %/% against 0.5 %/%), its loaded stages do not finish their swing within half a strobe
period above about code 81 at tt and code 44 at ss, and the insertion at ss is 996 ps against
750 ps. The slicer's offset is about 24 mV at 3 sigma against 20 mV. The notes in `doc/notes/`
give each failure met so far with its cause and fix or its status.

## How the lane is run

`bench/lane.py` serves both `make lane` and the sign-off bench `lane`. It first picks its codes
by short searches on transistor block runs at the same corner, since the training logic is not
built yet: the pull-up and pull-down trim by a binary search of one pod_leg at VDDQ/2
(`bench/leg_search.py`), the reference code nearest the middle of the read swing
(`bench/vref.py`), and the lowest delay code that puts the sample nearest the middle of a bit
(`bench/delay.py`). It then runs the whole slice twice, on two cores at once. The write run sends
127 bits of PRBS7 through the serialiser, driver, pad and channel into the bench DRAM model, which
terminates them with 60 ohm and 1.0 pF and samples them at its own strobe crossings against a fixed
mid-swing reference. The read run starts with the strobe undriven and the receiver gated, then the
DRAM drives a one-cycle preamble, two strobe cycles of discarded bits, the stored burst and six
flush cycles through 34 ohm with 60 ps edges. The read burst is compared from its first bit at the
offset that the measured strobe insertion predicts, and the offset found in the data is printed
beside it. The read drives the bits the DRAM stored; it starts with the bits sent, and a second read
run follows if the DRAM stored anything else.

Each run of the whole slice (about 4,900 kit devices and three channels) costs over an hour of one
core at tt, so CI runs the lane at tt only, and `make lane CORNER=ss` or `CORNER=ff` runs the
others. `doc/notes/lane-simulation-cost.md` gives the settings that made it fit.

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
| `tools/` | corner header writer, the lane measurements and the schematic writers of some cells (`tools/schematic/`) |
| `tests/` | unit tests; `tests/cases/` holds inputs we wrote |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table, design notes and plots |
