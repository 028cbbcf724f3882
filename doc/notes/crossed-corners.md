# Crossed corners

Sign-off runs three corners: tt, ss (slow silicon, hot, both supplies 5% low, resistors and capacitors high) and ff (fast silicon, cold, both supplies 5% high, resistors and capacitors low). The specification's ranges also allow the other combinations, so the short block benches were run once at four crossings outside CI, and the delay and model benches at the first two. These runs are not part of `signoff run` and gate nothing.

| Crossing | Transistors | Resistors and capacitors | VDD | VDDQ | Temperature |
|---|---|---|---|---|---|
| slow, cold | ss | high | 1.71 V | 1.14 V | 0 °C |
| fast, hot, low supply | ff | low | 1.71 V | 1.14 V | 100 °C |
| slow transistors, low passives | ss | low | 1.71 V | 1.14 V | 100 °C |
| fast transistors, high passives | ff | high | 1.89 V | 1.26 V | 0 °C |

The first two were run with `signoff sim signoff/dapod.toml BENCH --corner C --at temp=T --at vdd=V --at vddq=Q`. The passives crossings need model sections that no locked corner has, so their headers were written by the functions of tools/corner_header.py from the ss and ff entries with res and cap swapped, and the benches were run with the same SIGNOFF_* variables that sign-off sets. The leg search, which is not a sign-off bench, took such headers at every crossing. Every figure is from schematic netlists (build/cells) at the nominal sample, with no mismatch.

## Results

CPU times are per run, on one core. The leg search rows are from the current pod_leg (pull-up base of 77 larger LSB), with the previous cell's figure beside it where that missed; the write path rows are from the previous pod_leg and were not repeated.

| Block and figure | Budget | slow, cold | fast, hot, low supply | ss, low passives | ff, high passives |
|---|---|---|---|---|---|
| vref: smallest and largest step, VDDQ 1.14 V | 0.35 to 0.95% | 0.658, 0.658% | 0.658, 0.658% | 0.658, 0.658% | 0.658, 0.658% |
| vref: smallest and largest step, VDDQ 1.26 V | 0.35 to 0.95% | 0.657, 0.658% | not run | 0.658, 0.658% | 0.657, 0.658% |
| vref: bottom and top code, both VDDQ | ≤ 45%, ≥ 92.5% | 44.74, 92.76% | 44.74, 92.76% | 44.74, 92.76% | 44.74, 92.76% |
| vref: settling to 0.1% after a code change, VDDQ 1.14 / 1.26 V | ≤ 50 ns | 38.4 / 39.2 ns | 25.7 ns / – | 29.1 / 29.6 ns | 37.9 / 38.1 ns |
| vref: CPU | | 27 s | 17 s | 26 to 30 s | 35 to 37 s |
| slicer, previous cell: resolve_ps at 60 / 70 / 80% of VDDQ | ≤ 312.5 ps | **317.3** / 238.5 / 253.6 | 192.8 / 181.6 / 182.9 | 284.0 / 238.8 / 237.9 | 156.2 / 156.5 / 161.0 |
| slicer, current cell: resolve_ps at 60 / 70 / 80% of VDDQ | ≤ 312.5 ps | 266.8 / 214.0 / 236.3 | 169.9 / 162.1 / 164.3 | 244.9 / 215.9 / 219.8 | 138.6 / 140.7 / 146.8 |
| slicer: CPU | | 7 to 9 s | 7 to 9 s | 7 to 9 s | 7 to 9 s |
| leg search: pull-up code, its leg | 240 ohm with codes 2 to 61 | 57, 240.0 ohm (previous cell: **63, pinned, 266.4 ohm**) | 8, 239.6 ohm | 19, 239.6 ohm | 24, 239.4 ohm |
| leg search: pull-down code, its leg | 240 ohm with codes 2 to 61 | 45, 239.8 ohm | 16, 240.9 ohm | 21, 240.4 ohm | 42, 239.8 ohm |
| leg search: largest step, pull-up / pull-down | ≤ 1.5% | 1.31 / 1.02% | 1.27 / 1.14% | 1.31 / 1.02% | 1.28 / 1.13% |
| leg search: driver at the codes, pull-up / pull-down | 30.6 to 37.4 ohm | 34.29 / 34.25 ohm (previous cell: **38.06** / 34.25 ohm) | 34.23 / 34.41 ohm | 34.22 / 34.34 ohm | 34.21 / 34.26 ohm |
| leg search: CPU | | about 7 s | about 7 s | about 7 s | about 7 s |
| receive path (bench/rx_tb.sp, 64 bits), current slicer: errors | 0 | 0 | 0 | 0 | 0 |
| receive path: CPU | | 97 s | 109 s | 120 s | 96 s |
| write path (bench/tx_tb.sp, 32 bits) at the previous cell's codes: errors | 0 | 0 | 0 | 0 | 0 |
| write path: DQ eye height and width at the far end | | 0.719 V, 564 ps | 0.721 V, 586 ps | 0.719 V, 572 ps | 0.798 V, 593 ps |
| write path: DQS minus DQ, clock to pad, rise / fall | ≤ 20 ps | −16.6 / −12.7 ps | −12.8 / −7.2 ps | −19.4 / −12.4 ps | −5.4 / −9.5 ps |
| write path: energy (DQ, termination, one eighth of DQS) | ≤ 30 pJ/bit at tt | 7.8 pJ/bit | 7.6 pJ/bit | 7.6 pJ/bit | 9.5 pJ/bit |
| write path: CPU | | 111 s | 138 s | 110 s | 166 s |
| serialiser (bench/tx_tree_tb.sp): earliest ck800 shift without errors | | −300 ps | −400 ps | −300 ps | −400 ps |
| serialiser: latest shift tried, errors | | +600 ps, 0 | +600 ps, 0 | +600 ps, 0 | +600 ps, 0 |
| serialiser: CPU | | 112 s | 114 s | 105 s | 108 s |

For reference, the same scripts at the locked corners gave these. The leg search put the pull-up and pull-down codes at 22 and 29 (tt), 38 and 55 (ss) and 5 and 9 (ff) with the current pod_leg, and at 31 and 29, 53 and 55 and 9 and 9 with the previous one. The write path at ss (previous cell, codes 53 and 55) had 0 errors, a 0.719 V and 564 ps eye, DQS minus DQ of −20.0 and −12.6 ps, and 8.1 pJ/bit, so the crossings are no worse than ss there. The serialiser at ss allowed the same −300 ps as the slow crossings. The receive path had 0 errors in 64 bits at tt, ss and ff with the current slicer (132, 133 and 127 CPU s).

The slicer, its clock splitter and the deserialiser load contain no resistor or capacitor of the kit (their wire loads are plain capacitors), and the passives crossings gave exactly the figures that the same script gave at ss and ff. Those scripts ran ngspice without sign-off's .spiceinit, which moves the slicer's figures by up to 4 ps (ff at 80% of VDDQ: 146.8 ps here, 142.6 ps under sign-off); the first two crossings ran under sign-off. The reference steps are ratios within one res_high_po ladder, so they do not move with the resistor corner. Settling is slowest with resistors and capacitors high at 0 °C (39.2 ns), still inside 50 ns.

## Delay line and model

Both benches take a crossing as they take a locked corner, so neither needed a change. bench/delay.py includes sign-off's header, which carries the crossing's `.temp`, `.param vdd` and `.param vddq`, and drives its supplies from SIGNOFF_VDD and SIGNOFF_VDDQ. bench/model_flow.py reads SIGNOFF_TEMP, SIGNOFF_VDD and SIGNOFF_VDDQ and fits over 0 and 100 °C, VDD 1.71 V and the larger of 1.8 V and the corner's VDD, and VDDQ 1.14 V and the larger of 1.2 V and the corner's VDDQ. Both crossings lie on corners of that grid, so the model never left it. The delay bench locked dly_cal alike from reset, trim 0 and trim 32 at both crossings.

Each run was pinned to two cores, the delay bench with its default three ngspice processes on them:

```
taskset -c 6,7 signoff sim signoff/dapod.toml delay --corner ss --at temp=0 -j 2 --out build/crossings/delay_ss_cold
taskset -c 6,7 signoff sim signoff/dapod.toml model --corner ss --at temp=0 -j 2 --out build/crossings/model_ss_cold
taskset -c 6,7 signoff sim signoff/dapod.toml delay --corner ff --at temp=100 --at vdd=1.71 --at vddq=1.14 -j 2 --out build/crossings/delay_ff_hot
taskset -c 6,7 signoff sim signoff/dapod.toml model --corner ff --at temp=100 --at vdd=1.71 --at vddq=1.14 -j 2 --out build/crossings/model_ff_hot
```

The locked corners' figures beside them are from the note "Strobe line: the master's sampled-clock replica and larger units" (`python3 bench/delay.py --corner C` and `python3 bench/model_flow.py --corner C`, same line and master). Every figure is from schematic netlists at the nominal sample; the model's are the model's estimates from one drift run of 208 steps. Bold marks a missed row or design budget. Every code's delay rose over the one below at both crossings.

| Delay bench | Row or budget | ss | slow, cold | ff | fast, hot, low supply |
|---|---|---|---|---|---|
| Trim found by dly_cal (63 = most current) | 2 codes spare at each end | 52 | 54 | 10 | 6 |
| Codes at 1 UI and 1.5 UI, codes per UI | | 60, 109; 98 | 63, 111; 96 | 47, 99; 104 | 45, 97; 104 |
| Master at the lock, slicer clock at mid-rail less the replica | | 1,198 ps | 1,205 ps | 1,231 ps | 1,224 ps |
| Largest step (row delay_step) | ≤ 25 ps | 7.0 ps | 7.3 ps | 8.9 ps | 8.4 ps |
| Range, codes 0 to 160 (row delay_range) | ≥ 1.0 UI; 1.3 UI for the wrap | 1.46 UI | 1.50 UI | 1.38 UI | 1.37 UI |
| Insertion, dqs_rx and the line at code 0 | ≤ 750 ps at ss | **777 ps** | **756.6 ps** | 609 ps | 724.1 ps |
| dqs_rx delay, its rise to fall | 250 ps, 10 ps (stated at ss) | **390 ps, 24 ps** | **378 ps**, 8.4 ps | | **312 ps, 35.6 ps** |
| First edge after idle, later than the rest (code 160) | 10 ps | **52.2 ps** | **32.8 ps** | **46.7 ps** | **72.8 ps** |
| Rise to fall difference, worst code | 25 ps | **55.3 ps** | **26.9 ps** | **50.8 ps** | **86.5 ps** |
| Strobe path, every supply 5% down, worst used code | 0.5 %/%, 35 ps | **1.62 %/%, 133 ps** | **2.03 %/%, 167 ps** | **1.21 %/%, 89 ps** | **1.20 %/%, 96 ps** |
| Split at code 0 / 80: dqs_rx, line with dly_bias, clock splitters alone | | 23, 35, 6 ps at code 0 | 30 / 31, 42 / 96, 8 / 9 ps | 14, 26, 3 ps at code 0 | 17 / 14, 28 / 50, 4 / 1 ps |
| Codes without the expected edges | 0 | 0 | 0 | 0 | 0 |
| Master runs; CPU (wall) | | 944 s (one job) | 19; 1,635 s (878 s) | 62; 1,404 s (two jobs) | 66; 2,016 s (1,022 s) |

| Model bench | Row or budget | ss | slow, cold | ff | fast, hot, low supply |
|---|---|---|---|---|---|
| Grid of the fit: VDD, VDDQ (0 and 100 °C) | holds the conditions | 1.71 to 1.8 V, 1.14 to 1.2 V | same | 1.71 to 1.89 V, 1.14 to 1.26 V | 1.71 to 1.8 V, 1.14 to 1.2 V |
| Training at the conditions: pull-up, pull-down, reference, trim, codes per UI | no train_fail | 38, 54, 37, 47 (lane CI run) | 57, 45, 37, 51; 96 | 5, 10, 37, 8 (lane CI run) | 8, 17, 35, 5; 116 |
| model.strobe_margin_ui, worst bit over the drift run (row strobe_margin) | ≥ 0.17 UI | 0.224 UI (bit 3, step 201) | 0.200 UI (bit 3, step 201) | 0.312 UI (bit 1, step 201) | 0.303 UI (bit 1, step 201) |
| Drift steps ending with train_fail set | 0 | 0 of 208 | 0 of 208 | 0 of 208 | 0 of 208 |
| Wraps, margin just after each | every wrap lands | 4, 0.41 to 0.43 UI | 4, 0.39 to 0.41 UI | 5, 0.42 to 0.43 UI | 5, 0.40 to 0.43 UI |
| Fitted lock against dly_cal's on the transistor master | within one step (DR-29) | **47 against 52** | **51 against 54** | **8 against 10** | 5 against 6 |
| Fitted codes per UI, range at the lock | | 106, 1.61 UI | 101, 1.65 UI | 122, 1.41 UI | 126, 1.39 UI |
| Fitted fall-slicer offset (duty), against the delay bench at the lock | | | 21.0 ps against 17.0 to 34.1 ps | | 36.4 ps against 40.1 to 85.4 ps |
| Trims left out of the trim law | | 10 of 24 | 10 of 24 | 0 | 0 |
| Eye over 0.55 UI, model at the trained codes against the transistor channel run | | 406 against 400 mV (an earlier run, before the pull-up leg was widened) | 407 against 400 mV | | 409 against 402 mV |
| CPU (wall) | | 612 s | 745 s (566 s) | 594 s | 988 s (693 s) |

Both benches cost more CPU at the crossings than at the locked corners, and more than the architecture's 15 minutes for the delay bench and 10 for the model. The delay bench's trim search steps down one trim a master run from 63, so the fast, hot crossing, locking at 6, took 66 master runs.

At both crossings the worst bit takes the VDD step at 100 °C (drift step 201), as at the locked corners, and the bits that wrap there land 0.39 to 0.43 UI inside their eyes. The model bench fits 0 and 100 °C at every corner, so at the slow, cold crossing its strobe grid is the ss corner's and the drift run differs from the ss corner's only by the slicer, reference and channel runs at 0 °C; the drift run steps the supplies at 100 °C only. To play the supply step at 0 °C as well, the drift bench built by that run was run once more by hand on its parameter file with the ramp held at 0 °C (`drift_bench +model_params=model.params +model_quiet=1 +drift_vdd=1.8 +drift_vddq=1.2 +drift_start_c=0 +drift_stop_c=0`, 17 CPU s): trained at trim 44, the VDD step left 0.191 UI on bit 1 through the first maintenance after it, at the second four bits wrapped and landed at 0.41 to 0.42 UI, and none of the eight maintenances ended with train_fail.

## Failures and proposed fixes

Two blocks missed a budget at the slow, cold crossing and are fixed (slicer and pull-up leg). The delay and model benches met every row at both crossings they ran at: the step, the range with its 1.3 UI for the wrap, the lock with spare trims at both ends, the strobe margin, training and every maintenance without train_fail, and every wrap landing. What they missed are budgets of the architecture that the locked corners miss as well; none has a small mend in the strobe line's own cells or the master, so all are listed.

**Slicer (fixed).** The previous double-tail slicer took 317.3 ps at 60% of VDDQ, against 312.5 ps. The input pair is weaker at 0 °C and the latch started late. The latch was enlarged (PMOS pair 3 to 5 µm, tail 6 to 10 µm, q pull-down 1.5 to 2 µm), which gives 266.8 ps there and 245.5 ps at the locked ss corner, with the offset and input capacitance unchanged. The note on the slicer at 0 °C has the trials.

**Pull-up leg (fixed).** With slow silicon, high resistors, VDDQ at 1.14 V and 0 °C, the previous pull-up leg was 266.4 ohm at its strongest code (63), so 240 ohm was out of reach and long ZQ would stop with the code pinned; the driver built from seven such legs was 38.06 ohm, outside 34 ohm ±10%. Cooling slow silicon from 100 to 0 °C moved the pull-up leg's range from 224–375 ohm to 266–447 ohm (codes 63 to 0), while the pull-down leg only moved from 227–372 ohm to 213–348 ohm, and at ff the pull-up sat at code 9 with a weakest code of only 263 ohm, so moving the whole range stronger would have cost the fast end its spare codes. The pull-up codes spanned 1.67:1 and needed about 1.8:1. The pull-up LSB is now about 25% stronger and the base finger 77 LSB of it in place of 93, so the codes span 1.81:1 (140.7 to 254.6 ohm at ff) with the largest step 1.31%; the pull-down is unchanged. The note on the pull-up code range of the POD leg has the sizes and the codes at every corner and crossing: the pull-up now lands at codes 5 (ff) to 57 (this crossing).

ZQ calibration at this crossing with the current cell (`signoff sim signoff/dapod.toml zq --corner ss --at temp=0 --samples 0`, schematic, nominal sample) kept codes 57 and 45 after 384 cycles and gave Ron 34.42 ohm pulling up, 34.38 ohm pulling down and RTT60 60.23 ohm (60 CPU s). At the fast, hot, low-supply crossing (`--corner ff --at temp=100 --at vdd=1.71 --at vddq=1.14 --samples 0`) it kept codes 8 and 17 and gave 34.43 ohm, 34.27 ohm and 60.25 ohm (53 CPU s). Every row was met at both crossings.

**Insertion at the slow, cold crossing (listed).** 756.6 ps against 750 ps: dqs_rx takes 373 ps (mean of its rise and fall) and the line at code 0 the other 383 ps. The locked ss corner is worse (777 ps, dqs_rx 390 ps), so this is the miss already listed for ss, not one of the crossing's own: dqs_rx drives the eight first stages without a buffer, and the line's delay at code 0 is its fixed load. dqs_rx is outside the strobe line's cells, and the fixed load sets the range and the lock at every corner, so neither is a small mend.

**Supply step at the slow, cold crossing (listed).** The strobe path moves 2.03 %/% (167 ps) for every supply 5% down, against 0.5 %/% and 35 ps, and against 1.62 %/% (133 ps) at ss. The bench's split puts 42 ps (code 0) and 96 ps (code 80) of it on the line with dly_bias. A short run of the bench's deck at trim 54 with the line's VDD 5% down and the starving devices' gate drive held at its nominal-supply value (bias_p a fixed voltage below VDD, bias_n fixed; scratch deck, 15 s a run) still moved the slicer clock 37 ps at code 0 and 83 ps at code 80. So the stage's switches, not dly_bias's VDD-referenced current, set most of the line's share: the stage is not starved here, as at the locked corners (DR-18). The mend is the starved stage that the architecture asks for, not a small change.

**Rise to fall and first edge at the fast, hot, low-supply crossing (listed).** At code 160 the first edge after idle is 72.8 ps late and the fall comes 86.5 ps after the rise, against 10 and 25 ps, and against 46.7 and 50.8 ps at ff. Short runs of the bench's deck (the note "Strobe line: bias kick and unfinished tails at the fast, hot, low-supply crossing") found three parts in the rise to fall. dqs_rx gives 36 ps of its own, as it does at ff. Each burst kicks bias_n up by 46 mV and bias_p down by 34 mV, which adds about 50 ps at both conditions. And the line's own balance, which at ff is −40 ps and cancels most of the kick, is about 0 ps at the crossing. With the bias held by ideal sources the first edge is still 64 ps late: in a train each stage is still 27 to 64 mV short of its rail shortly before the next edge arrives, while after idle it starts from the rail. Proposed mends: a bias that holds during a burst (a low-impedance driver for bias_p and bias_n, or cascoded starving devices; sixteen times the bias decoupling still left 57 ps), and a stage that finishes its swing within a half period. Both redesign dly_bias or dly_stage and would move the lock and range at every corner. dqs_rx's 36 ps stays with dqs_rx, which is outside the strobe line's cells.

**The model at the crossings (listed).** The model's dly_cal locks 3 steps weaker than the transistor dly_cal at the slow, cold crossing (51 against 54), against the one step that DR-29 asks; the locked corners are further out (5 steps at ss, 2 at ff), so this is the open DR-29 fix, which times the model's master at the slicer's decision. The model also takes the fall slicer's offset from the line at trim 63, fitted as one figure per grid point: 36.4 ps at the fast, hot crossing, where the transistor strobe path at the lock gives 40.1 to 85.4 ps, rising with code. So the model's margin there leaves out up to 49 ps that the transistor strobe path has at the high codes; it is the fit that the listed margin_agreement row already names (the line's growth with code taken at the strongest trim).

## Not run

- The delay and model benches ran at the first two crossings only. At the passives crossings they were not run: `signoff sim` takes resistors and capacitors from the corner, so they would need the hand-written headers that the other benches used there.
- ZQ calibration ran with the current pod_leg at the first two crossings (above), at the fast-transistor, high-passives crossing and at slow transistors with low passives at 0 °C rather than 100 °C (the note on the pull-up code range of the POD leg has those runs); the note on ZQ calibration has runs with the previous cell.
- The lane was not run at any crossing, and no mismatch samples were taken at a crossing.
- The delay bench times the strobe path on bursts of four edges; read-length trains (DR-28) and the byte's nine lines and master switching on one bias were not run at any crossing.
- The model's drift run steps the supplies at 100 °C. The step at 0 °C was run once, by hand, on the slow, cold crossing's parameters (above), and not at the other corners.
- The vref bench at the fast, hot, low-supply crossing ran at VDDQ 1.14 V only, as that crossing defines it.
- The receive path bench drives full-swing data centred in the eye with no channel, so it shows the deserialiser and the slicers' decisions at each crossing and not a timing margin. Its strobe placement (tsplit) was set to 80, 70, 86 and 57 ps for the four crossings, close to the corners' measured values.
- The write path ran with the previous pod_leg at the codes that its leg search found at each crossing, code 63 for the pinned pull-up at the slow, cold crossing. With the current cell it was repeated at the slow, cold crossing only (codes 57 and 45: 0 errors, 0.719 V and 562 ps, DQS minus DQ −16.6 and −12.7 ps, 7.9 pJ/bit); the note on the pull-up code range of the POD leg has that run.

## Summary

At both crossings the delay and model benches met every row; what they missed are architecture budgets that the locked corners miss too (insertion 756.6 ps at ss and 0 °C, first edge 72.8 ps and rise to fall 86.5 ps at ff and 100 °C, the supply step 167 ps at ss and 0 °C, dqs_rx, and the model's lock three steps from the transistor lock at ss and 0 °C), all listed.
