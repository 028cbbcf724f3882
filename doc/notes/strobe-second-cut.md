# Strobe path, second cut trials

None of the first trials below was better than the first cut at tt, ss and ff; the attempt sections at the end record the second cut that replaced it and what it still misses. This note gives the first cut's figures over every code from the new delay bench, the trials and their figures, and the budgets that the trials show out of reach. All figures are from the schematic with estimated wire loads. The trial cells were kept in scratch copies and are not in the repository.

## First cut over every code

Runs of `bench/delay.py --corner C --jobs 2` (all 160 codes, supply step at codes 0, 16, ..., 159):

| Figure | tt | ss | ff |
|---|---|---|---|
| codes with all four edges | 0 to 81 | 0 to 44 | 0 to 141 |
| insertion (code 0) | 759 ps | 996 ps | 553 ps |
| dqs_rx delay, rise / fall | 213 / 226 ps | 282 / 294 ps | 153 / 173 ps |
| largest step (passing codes) | 26.3 ps (code 74) | 34.0 ps (code 42) | 26.5 ps (code 138) |
| range over passing codes | 1.92 UI | 1.47 UI | 2.13 UI |
| first-edge error | 214 ps | 225 ps | 244 ps |
| rise to fall difference | 141 ps | 93 ps | 170 ps |
| supply sensitivity | 1.59 %/% | 1.58 %/% | 1.39 %/% |
| CPU time | 939 s | 880 s | 1039 s |

At ff the delay also falls by 6.6 ps from code 136 to 137. At the failing codes the line swallows a pulse of the burst: a loaded stage has not finished its swing when the next edge arrives, as the first-cut note describes. The old bench, which read `rise=2` and `fall=2` with `.meas`, could pair an output edge with the wrong input edge there; the new bench requires rise, fall, rise, fall at the output of every burst.

## Trials

**Mid-rail sense as the stage output.** Each stage became a starved inverter loaded by the units, a sense inverter (MPI/MNI) that trips near VDD/2 and drives the next stage, and bypass devices (MPK/MNK) across the starving devices, gated by the sense output, to finish the swing. The stage is then non-inverting, so dly_line got an inverter after stages 1 and 5 (four stages ramp each way) and the unit order 0, 2, 1, 3, 6, 4, 7, 5. At tt (codes 0, 1 and 80) the insertion was 1196 ps, the step 14 to 16 ps, and at code 80 the rise to fall difference was 57 ps and the first rising edge 90 ps late. A probe at code 0 showed 56 ps from the input to the ramp crossing mid-rail and 54 ps more in the sense inverter.

**Three inversions a stage.** A small sense inverter and an output inverter after the ramp keep the stage inverting. In a stage testbench (one stage driven by a CMOS buffer, loaded by two stages) the sense and output inverters together took 82 to 136 ps at code 0 at tt over sizings from 4/0.8 to 8/2 (sense) and 4/2 to 12/4 (output). The sense input is a ramp, and the standard pfet at L = 0.15 µm gives little current until its input is far below mid-rail, so both inverters are slow. With eight stages this alone is over the insertion budget.

**Single inversion with a snap.** The first-cut stage (the loaded node drives the next stage's switches) with a sense inverter of 4/1 on the output gating MPK (W = 4) across MPB and MNK (W = 2) across MNB, the starving devices at L = 0.35 µm, and an 8 x 8 µm MIM on bias_p and on bias_n in each stage:

| Figure | tt | ss | ff |
|---|---|---|---|
| codes run | 0, 1, 80, 81, 150, 151, 158, 159 | 0, 1, 40, 41, 80, 81 | 0, 1, 80, 81, 158, 159 |
| failing codes | 150, 151, 158, 159 | 80, 81 | 158, 159 |
| insertion | 792 ps | 1030 ps | 585 ps |
| largest step of the run | 16.6 ps | 23.8 ps | 9.9 ps |
| first-edge error | 93 ps | 64 ps | 14 ps |
| rise to fall difference | 18 ps | 22 ps | 19 ps |

At codes 80 and 81 at tt it brings the first rising edge to within 87 and 93 ps of the second (195 and 214 ps in the first cut) and the rise to fall difference to 15 and 18 ps (121 and 141 ps). But the insertion is 33 ps (tt), 34 ps (ss) and 32 ps (ff) longer, and pulses are still swallowed at the top codes run at every corner (150 at tt, 80 at ss, 158 at ff). Codes between those run were not simulated, so it is not known where the failures begin. In a probe at code 150 at tt, stage 1's output crossed mid-rail 390 ps after its input and had reached only 1.38 V when the next edge came. The bypass still passes through the switch MPS, so after the trip the current into the loaded node is no larger than during the ramp.

## Findings for the next cut

- The standard pfet switch MPS (W = 16, L = 0.15) leaves 0.2 to 0.3 V across MPB when the output is near mid-rail, so MPB is at the edge of saturation and the rising ramp is slower than the falling one. In the stage testbench at 20 units (tt) the output took 151 ps from 30% to 50% of VDD rising against 107 ps falling with the 8:1 mirror of both starving devices. An 11:1 PMOS mirror (MPB 118/0.35 against MPF 10.5/0.35) brought it to 123 against 108 ps, and the path trial above used 13:1 (MPB 136/0.35). Widening MPS to 32 µm with the 8:1 mirror did not help (156 against 111 ps).
- Shortening the starving devices from L = 0.5 to 0.35 µm and adding the local decaps cut the switching kick on bias_p from 30 mV to 14 mV peak to peak in the same testbench at 20 units.
- The first cut moves 1.58 to 1.59 %/% at tt and ss, no better than plain CMOS. Its split was not measured. A rising ramp whose current is partly set by the switch MPS, as above, would follow the supply like CMOS.

## Budgets out of reach with eight stages

The insertion budget (750 ps at ss) is out of reach with this stage. The fixed load of a stage (next-stage switches, twenty off units, its own drains and sense) is about four to five units: in the stage testbench at tt the output crossed mid-rail 53 to 59 ps after the input at code 0 and each unit added 10 to 14 ps. At ss a unit is 18 to 20 ps (codes 0 to 1), so the line alone is at least 8 x 4 x 18 = 576 ps at code 0 before any gate delay, and dqs_rx is 282 to 294 ps at ss at its byte load. Together that is about 860 ps with ideal switching, against 996 ps measured. Meeting 750 ps needs both a fixed load under about three units a stage and a faster dqs_rx (it is also over its own 250 ps budget).

The swing budget pulls the other way. Two UI at ff over 160 codes needs at least 7.9 ps a unit at ff, and the slow to fast ratio of the delay (res_high_po and MIM both high at ss, low at ff) is about two, so a stage at its top code is near 400 ps at ss to mid-rail and must still reach the rail before the next edge 625 ps after the last. Reaching the rail from mid-rail in 150 ps needs about 3 mA into the 0.5 pF of a fully loaded stage, a pull-up switch several times wider than MPS, whose gate is more fixed load on the stage before it.

## Not run

- No trial was run over all codes or at the low supply, so the trials have no supply sensitivity and no full range.
- dqs_rx was not changed; its delay (282 to 294 ps at ss) and rise to fall difference (11 to 12 ps at ss, 20 ps at ff) are still over budget.
- No temperature other than each corner's own was run.

## Attempt 1: where a starved stage loses its current at ss

Scratch decks (not kept) of four stages in a chain at ss, one stage measured between its neighbours, all at the same code, 3 x 3 um units, bias from a reference current into 1/8-size diodes; current sensitivity from a 10% step of the reference. Delays are stage delays at code 0 and at 20 units.

| Stage | Switches (pfet / nfet, um) | Stage current | Code 0 | 20 units | Delay per current, code 0 / 20 |
|---|---|---|---|---|---|
| first-cut order: starving device at the rail, switch at the output | 64 / 24 | 2.4 mA | 90 ps | 290 ps | 0.50 / 0.55 %/% |
| same | 128 / 48 | 2.4 mA | 144 ps | 323 ps | 0.66 / 0.71 |
| same, starving devices 2x wider | 64 / 24 | 2.4 mA | 75 ps | 255 ps | 0.48 / 0.59 |
| same, starving devices 4x narrower | 64 / 24 | 2.4 mA | 121 ps | 382 ps | 0.41 / 0.43 |
| starved inverter and a CMOS sense inverter that drives the next switches | 96 / 32, sense 24 / 10 | 2.4 mA | 143 ps | 337 ps | 0.33 / 0.57 |
| switch at the rail, starving device at the output, replica switch in the reference | 128 / 48 | 2.4 mA | 274 ps | 447 ps | 0.54 / 0.65 |
| the same with the sense inverter | 48 / 16 | 2.4 mA | 319 ps | 533 ps | 0.19 / 0.39 |

Cause, from probes of the chain at ss: the nmos switch's source sits at the starving device's drain, 0.3 to 0.46 V up, so with the previous ramp on its gate it passes the starved current only once that ramp is past 1.0 to 1.3 V; the pmos switch only once the ramp is below about 0.5 V, and meanwhile it drops 0.5 V, which puts the starving pmos in triode (Vds 0.35 V against Vdsat 0.38 V). At 1.71 V, 100 C and the ss thresholds, a switch driven by a ramp has no headroom in series with a starving device. A sense inverter gives the switches full gate drive but costs a CMOS delay of 60 to 80 ps a stage at ss, which is most of the stage at code 0. With the switch at the rail, the node between switch and starving device drifts down to bias_p while idle, takes 40 ps to charge again at each edge and kicks bias_p by 80 mV through the starving device's gate. No stage reached 0.8 %/% at ss. Next step: keep the first-cut order, an lvt nmos switch, and size the switches against k in a stage bench at the master's current.

## Attempt 2: switch sizes against k (bench/stage.py)

bench/stage.py runs one dly_stage between a stage of its own kind and two more, searches the reference current that puts the stage at its top code a quarter UI after its input (156 ps), and prints the unit delay, k (8 x code-0 delay / unit delay), the delay per current and the starving devices' least saturation margin while the output ramps to mid-rail. Schematic, lvt nmos switch, starving devices 400 / 160 um at L = 0.35, 3 x 3 um units:

| Switches (pfet / nfet lvt, um) | Corner | Reference (stage current 8x) | k | Delay per current, code 0 / top | Saturation margin, p / n |
|---|---|---|---|---|---|
| 128 / 48 | ss | 624 uA | 146 | 0.55 / 0.51 | -254 / -146 mV |
| 128 / 48 | ff | 384 uA | 182 | 0.71 / 0.61 | 12 / 17 mV |
| 96 / 32 | ss | 610 uA | 108 | 0.46 / 0.43 | -277 / -171 mV |
| 96 / 32 | ff | 318 uA | 134 | 0.68 / 0.59 | 4 / 6 mV |
| 64 / 24 | ss | 691 uA | 79 | 0.27 / 0.29 | -323 / -209 mV |
| 64 / 24 | ff | 288 uA | 95 | 0.61 / 0.58 | -27 / -29 mV |
| 48 / 16 | ss | 1636 uA | 65 | 0.08 / 0.10 | -515 / -321 mV |
| 48 / 16 | ff | 275 uA | 72 | 0.54 / 0.53 | -49 / -52 mV |

The switches' gate load is most of k (at ff, 176 um of gate is about 310 fF against 17 fF units), so narrower switches lower k but leave the stage switch-limited at ss, where more current barely helps. 64 / 24 was kept: k within 85 at ss and 95 at ff. The delay per current stays under 0.8 %/% at every corner and under 0.3 at ss; that budget is missed.

## Attempt 3: the master at ss

With a two-inverter input buffer in dly_line (to keep the wide switches off the strobe trunk) and the master's slicers clocked through a clock splitter as in rx_dq, the master at trim 63 at ss came out at 1341 ps, above 2 UI, so dly_cal could not lock (runs of bench/delay.py's master deck, schematic). The master's own delay (enable gate 82 ps, the line's buffer 133 ps, clock splitter about 200 ps at ss) left 110 to 120 ps a stage, which the 3 x 3 um stage reaches only at about 1.2 mA of reference (10 mA a stage, 0.14 %/%). Fixes: the line's input buffer removed and dqs_rx's clock driver made three times wider (144 / 60) to drive the eight first stages itself; the master's enable gate sized to drive a first stage; the master clocked through a 4/2 inverter (the size of clk_split's input inverter, so the same threshold) and a 12/6 inverter; units 2.7 x 2.7 um (stage bench at 137 ps: 725 uA and k 95 at ss, 267 uA at 145 ps and k 117 at ff). The master then reached 2 UI at ss with 11 codes of trim to spare (trim 52).

## Attempt 4: the master's slicers on the line's last ramp

Clocked directly by the line's output, the master's slicers decided 40 ps after that ramp's mid-rail crossing at code 10 and 110 ps before it at code 160 (ss, trim 40, master deck): the slicer's tail turns on partway up a ramp whose slope changes with the last stage's load. dly_cal then found code_1ui 8 and code_1p5ui 120 at ss, 224 codes per UI, against about 150 from the line's delays. The clock buffer of attempt 3 (mid-rail threshold) replaced it.

## Second cut: figures and what they miss

`signoff sim signoff/dapod.toml delay --corner C` (bench/delay.py, schematic with estimated wire loads): the trim search and code search by rtl/dly_cal.sv on the transistor master, started after reset, after a pinned trim 0 and after a trim left at 32, locked alike from all three; then every code 0 to 160.

| Figure | ss | tt | ff | Budget |
|---|---|---|---|---|
| trim found | 51 | 24 | 5 | 2 codes spare at each end |
| code_1ui, code_1p5ui, codes per UI | 5, 86, 162 | 12, 86, 148 | 8, 79, 142 | |
| master at code 160, ck800 to its slicer clock | 1212 ps | 1217 ps | 1236 ps | |
| largest step | 5.0 ps | 5.9 ps | 7.0 ps | 25 ps at ss |
| range, codes 0 to 160 | 0.98 UI | 1.02 UI | 1.04 UI | 1.0 UI at ff (specification); 1.3 UI |
| insertion (dqs_rx and the line at code 0) | 763 ps | 678 ps | 634 ps | 750 ps at ss |
| first-edge error | 14.8 ps | 19.4 ps | 44.7 ps | 10 ps |
| rise-to-fall difference | 36.7 ps | 35.5 ps | 47.8 ps | 25 ps of duty error |
| dqs_rx delay, its rise-to-fall | 390 ps, 24.2 ps | 304 ps, 26.6 ps | 234 ps, 35.7 ps | 250 ps, 10 ps at ss |
| supply, every block 5% down, worst used code | 1.63 %/%, 124 ps | 1.41 %/%, 100 ps | 1.19 %/%, 79 ps | 0.5 %/%, 35 ps |
| split, code 0 / 80: dqs_rx alone | 22.7 / 23.9 ps | 18.3 / 18.4 ps | 12.3 / 11.5 ps | |
| split: the line and dly_bias alone | 34.5 / 62.3 ps | 29.9 / 50.5 ps | 26.1 / 40.3 ps | |
| split: the clock splitters alone | 5.8 / 6.0 ps | 4.8 / 4.3 ps | 3.7 / 3.1 ps | |
| CPU | 858 s, 949 s (two runs, same figures) | 1262 s | 1139 s | about 900 s |

The step is largest at ff, not ss: the trim at ff is low and the line there has the most codes per UI of delay at the top. An earlier ff run without a warm-up burst at the start of each transient gave a 12.6 ps step and a non-monotonic code every 18 codes, because the first burst after the operating point came out up to 7 ps faster; every transient now starts with a burst that is not measured.

The stage bench at the corners (bench/stage.py, schematic, stage at its top code a quarter UI):

| Corner | Reference (stage current 8x) | k | Delay per current, code 0 / top | Saturation margin p / n | Rise-to-fall at the top |
|---|---|---|---|---|---|
| ss | 494 uA | 93 | 0.40 / 0.40 | -257 / -169 mV | 35 ps |
| tt | 345 uA | 100 | 0.56 / 0.55 | -117 / -86 mV | 71 ps |
| ff | 234 uA | 118 | 0.66 / 0.57 | -1 / -11 mV | 94 ps |
| ss at 0 C | 596 uA | 86 | 0.44 / 0.45 | -189 / -118 mV | 67 ps |
| ff at 100 C, VDD 1.71 V | 212 uA | 130 | 0.61 / 0.52 | -122 / -73 mV | 45 ps |
| ss transistors, low resistors and capacitors | 320 uA | 130 | 0.51 / 0.49 | -185 / -122 mV | 41 ps |
| ff transistors, high resistors and capacitors | 338 uA | 82 | 0.60 / 0.58 | -61 / -44 mV | 88 ps |

At ff, 100 C and 1.71 V the master (bench/delay.py's master deck) reads 2 UI at trim 3 and not at trim 6, so the trim would lock at 3 to 5 there, with 3 to 5 codes spare at the bottom; the other crossed corners were not run on the master.

Causes of what is missed: the stage is switch-limited at ss (attempts 1 and 2), so its delay follows the supply like CMOS and barely follows the current; the VDD/3 reference adds to that. The line alone moves 34 to 62 ps for a 5% step at ss, and a reference could take only the current's share of it (0.4 %/% of current, about 12 ps). The fixed load (k 93 to 118 at the quarter-UI current) and the master's own delay outside the line (enable gate, clock buffer, slicer, 150 to 250 ps) leave about 1 UI of range, not 1.3. dqs_rx drives three times the first cut's load and is 100 ps slower at ss; its rise-to-fall difference comes with it. The first edge at ff at high codes falls 45 ps early: the rising ramps (pmos switch) are 90 ps slower a stage than the falling ones at ff, and the line's rise and fall cancel only in steady bursts. Four times dly_bias's decoupling (3.2 pF on each bias node) took the first-edge error at ff from 42 to 34 ps and the rise-to-fall difference from 47 to 38 ps (codes 150 to 153, trim 5, one line on the bias; scratch netlist, not kept), so the bias nodes' recovery within a burst is part of it; a pmos mirror ratio of 10 instead of 8 in dly_bias (MPD W = 40) made it worse in the same runs (49 ps), though the rise-to-fall difference fell to 40 ps; in the byte nine lines share the bias and switch together, which this bench does not show. Next steps: a stage whose switches see full gate drive without a CMOS delay in the path, or fewer devices in series at ss; the starving pmos current raised against the nmos one at ff (a pmos mirror ratio of 11 instead of 8 took the stage's rise-to-fall at ff from 84 to 56 ps in the stage bench, at 145 ps a stage); dqs_rx's driver and offset for its rise-to-fall.
