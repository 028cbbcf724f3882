# Strobe path, second cut trials

The circuit of the first cut stays in place: none of the trials below was better at tt, ss and ff. This note gives the first cut's figures over every code from the new delay bench, the trials and their figures, and the budgets that the trials show out of reach. All figures are from the schematic with estimated wire loads. The trial cells were kept in scratch copies and are not in the repository.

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
