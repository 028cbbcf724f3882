# Crossed corners

Sign-off runs three corners: tt, ss (slow silicon, hot, both supplies 5% low, resistors and capacitors high) and ff (fast silicon, cold, both supplies 5% high, resistors and capacitors low). The specification's ranges also allow the other combinations, so the short block benches were run once at four crossings outside CI. These runs are not part of `signoff run` and gate nothing.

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

## Failures and proposed fixes

Two blocks missed a budget at the slow, cold crossing; both are fixed.

**Slicer (fixed).** The previous double-tail slicer took 317.3 ps at 60% of VDDQ, against 312.5 ps. The input pair is weaker at 0 °C and the latch started late. The latch was enlarged (PMOS pair 3 to 5 µm, tail 6 to 10 µm, q pull-down 1.5 to 2 µm), which gives 266.8 ps there and 245.5 ps at the locked ss corner, with the offset and input capacitance unchanged. The note on the slicer at 0 °C has the trials.

**Pull-up leg (fixed).** With slow silicon, high resistors, VDDQ at 1.14 V and 0 °C, the previous pull-up leg was 266.4 ohm at its strongest code (63), so 240 ohm was out of reach and long ZQ would stop with the code pinned; the driver built from seven such legs was 38.06 ohm, outside 34 ohm ±10%. Cooling slow silicon from 100 to 0 °C moved the pull-up leg's range from 224–375 ohm to 266–447 ohm (codes 63 to 0), while the pull-down leg only moved from 227–372 ohm to 213–348 ohm, and at ff the pull-up sat at code 9 with a weakest code of only 263 ohm, so moving the whole range stronger would have cost the fast end its spare codes. The pull-up codes spanned 1.67:1 and needed about 1.8:1. The pull-up LSB is now about 25% stronger and the base finger 77 LSB of it in place of 93, so the codes span 1.81:1 (140.7 to 254.6 ohm at ff) with the largest step 1.31%; the pull-down is unchanged. The note on the pull-up code range of the POD leg has the sizes and the codes at every corner and crossing: the pull-up now lands at codes 5 (ff) to 57 (this crossing).

ZQ calibration at this crossing with the current cell (`signoff sim signoff/dapod.toml zq --corner ss --at temp=0 --samples 0`, schematic, nominal sample) kept codes 57 and 45 after 384 cycles and gave Ron 34.42 ohm pulling up, 34.38 ohm pulling down and RTT60 60.23 ohm (60 CPU s). At the fast, hot, low-supply crossing (`--corner ff --at temp=100 --at vdd=1.71 --at vddq=1.14 --samples 0`) it kept codes 8 and 17 and gave 34.43 ohm, 34.27 ohm and 60.25 ohm (53 CPU s). Every row was met at both crossings.

## Not run

- The delay line (bench/delay.py) and the strobe path were not run at any crossing. ZQ calibration ran with the current pod_leg at the first two crossings (above), at the fast-transistor, high-passives crossing and at slow transistors with low passives at 0 °C rather than 100 °C (the note on the pull-up code range of the POD leg has those runs); the note on ZQ calibration has runs with the previous cell.
- The lane was not run at any crossing, and no mismatch samples were taken at a crossing.
- The vref bench at the fast, hot, low-supply crossing ran at VDDQ 1.14 V only, as that crossing defines it.
- The receive path bench drives full-swing data centred in the eye with no channel, so it shows the deserialiser and the slicers' decisions at each crossing and not a timing margin. Its strobe placement (tsplit) was set to 80, 70, 86 and 57 ps for the four crossings, close to the corners' measured values.
- The write path ran with the previous pod_leg at the codes that its leg search found at each crossing, code 63 for the pinned pull-up at the slow, cold crossing. With the current cell it was repeated at the slow, cold crossing only (codes 57 and 45: 0 errors, 0.719 V and 562 ps, DQS minus DQ −16.6 and −12.7 ps, 7.9 pJ/bit); the note on the pull-up code range of the POD leg has that run.
