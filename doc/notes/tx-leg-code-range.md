# Pull-up code range of the POD leg

The first pod_leg had the same base finger (100 LSB) for the pull-up and the pull-down. bench/leg_search.py put the pull-up at code 2 at ff (VDDQ 1.26 V, 0 °C), 24 at tt and 45 at ss, so only two codes were left at the low end. The PMOS spread from ss to ff is larger than the poly spread that dominates each finger, so the pull-up needs more range towards strong silicon than the pull-down.

The pull-up base finger was cut to 93 LSB (186 PMOS of W=0.56 and a shorter resistor). The pull-up codes are now 9, 31 and 53 at ff, tt and ss, and the pull-down codes 9, 29 and 55 (schematic, leg_search runs at each corner). The largest step is 1.17% (pull-up at ff).

## Why every finger has its own resistor

A single series resistor shared by all fingers of a leg was rejected on arithmetic with the device spreads measured at the three corners (not simulated as a leg). At ss the resistor and the transistors are both high, so the fixed resistor takes more of the 240 ohm and the transistors must cover a wider ratio. For the NMOS (1.9 times from ss to ff at VDDQ/2) the step at ff came to 1.4 to 1.5% with only two codes spare, against the 1.5% limit. With a resistor in each finger every finger scales alike, the spread of a finger is the weighted spread of poly and transistor, and the step stays near 1%.

Binary fingers built as parallel copies of the LSB resistor would have put about 0.6 pF of poly on the pad over seven legs. The larger fingers instead use wider and shorter res_high_po, chosen so that the head is at most 30% of each resistor. The heads are counted in every value.

## Wider pull-up range for the crossed corners

With slow transistors, high resistors, VDDQ 1.14 V and 0 °C the pull-up leg of the 93 LSB cell was 266.4 ohm at code 63, so 240 ohm was out of reach and long ZQ would pin the code (the note on crossed corners has the run). With slow transistors and low resistors at 0 °C it spanned 243.7 to 408.4 ohm, and ZQ calibration failed there with the code pinned (the note on ZQ calibration on transistors). The pull-up's codes spanned 1.67:1, while 240 ohm needs 102.9 LSB of the old cell at ff and 173.4 LSB at the slow, cold crossing, 1.69:1, before any spare codes. With G = G0 + code·ΔG the ratio is (B + 63)/B for a base of B LSB, so B must fall to about 78 to keep codes 2 to 61, and the LSB must grow to keep the fast end above code 2.

Cause: the base finger (93 LSB) left the trim too narrow a ratio for the PMOS and poly spread from ff to slow silicon at 0 °C.

Fix: the pull-up LSB is about 25% stronger and the base is 77 LSB of it. Every pull-up PMOS is W=0.7 in place of 0.56 with the same counts (base 154 in place of 186), and every pull-up resistor is 1/1.25 of its former value at tt (base 223 ohm, LSB 17140 ohm, the half-step finger two LSB resistors). The 8 LSB resistor moved from W=0.35 to 0.69 so that its head stays under 30% (19%). The finger gate drivers of bits 3, 4 and 5 grew with their load (0.65, 1.3 and 2.6 µm). The pull-down is unchanged. The codes now span 1.81:1 (140.7 to 254.6 ohm at ff). The largest step rose from 1.18 to 1.31%; it is now the first step (about 1/77) at most corners, and the step from code 15 to 16 at ff, where the wider resistors of bits 4 and 5 weigh slightly more than the narrow ones.

Results, bench/leg_search.py on the schematic netlist at the nominal sample, headers from tools/corner_header.py (the passives crossings with the resistor and capacitor sections swapped, as in the note on crossed corners). A leg's range is code 63 to code 0; the driver is pod_driver at the found codes.

| Corner | VDD, VDDQ, temperature | Pull-up code, leg | Pull-up range | Pull-down code, leg | Pull-down range | Largest step, pull-up / pull-down | Driver, pull-up / pull-down |
|---|---|---|---|---|---|---|---|
| tt | 1.8, 1.2 V, 25 °C | 22, 239.7 ohm | 169.7–307.7 ohm | 29, 239.8 ohm | 189.9–309.0 ohm | 1.29 / 1.00% | 34.24 / 34.25 ohm |
| ss, res and cap high | 1.71, 1.14 V, 100 °C | 38, 239.7 ohm | 196.9–357.4 ohm | 55, 239.3 ohm | 227.4–371.7 ohm | 1.31 / 1.01% | 34.24 / 34.19 ohm |
| ff, res and cap low | 1.89, 1.26 V, 0 °C | 5, 239.4 ohm | 140.7–254.6 ohm | 9, 240.6 ohm | 161.5–261.5 ohm | 1.27 / 1.07% | 34.21 / 34.37 ohm |
| ss, res and cap high | 1.71, 1.14 V, 0 °C | 57, 240.0 ohm | 229.6–416.9 ohm | 45, 239.8 ohm | 213.1–348.4 ohm | 1.31 / 1.02% | 34.29 / 34.25 ohm |
| ff, res and cap low | 1.71, 1.14 V, 100 °C | 8, 239.6 ohm | 146.1–264.1 ohm | 16, 240.9 ohm | 172.1–278.8 ohm | 1.27 / 1.14% | 34.23 / 34.41 ohm |
| ss, res and cap low | 1.71, 1.14 V, 100 °C | 19, 239.6 ohm | 164.4–298.6 ohm | 21, 240.4 ohm | 178.3–291.3 ohm | 1.31 / 1.02% | 34.22 / 34.34 ohm |
| ss, res and cap low | 1.71, 1.14 V, 0 °C | 44, 240.5 ohm | 207.9–377.3 ohm | 13, 239.6 ohm | 166.1–271.5 ohm | 1.30 / 1.03% | 34.35 / 34.23 ohm |
| ff, res and cap high | 1.89, 1.26 V, 0 °C | 24, 239.4 ohm | 173.2–313.1 ohm | 42, 239.8 ohm | 209.4–339.1 ohm | 1.28 / 1.13% | 34.21 / 34.26 ohm |
| ff, res and cap high | 1.71, 1.14 V, 100 °C | 28, 240.0 ohm | 180.3–325.7 ohm | 50, 240.8 ohm | 222.1–359.8 ohm | 1.31 / 1.20% | 34.29 / 34.39 ohm |

The pull-up codes run from 5 (ff) to 57 (ss, 0 °C), so at least five codes are spare below and six above; the pull-down codes run from 9 to 55, nine and eight spare. Each run took about 7 CPU s (65 s for the nine).

The stronger LSB adds transistor width behind the pull-up resistors. An .ac run of one pod_leg at tt (schematic, pad at VDDQ/2, 100 MHz) gave 209.3 fF with the leg off (202.0 fF before), 122.3 fF with the pull-up on at code 63 (121.2 fF) and 149.4 fF with the pull-down on at code 63 (142.1 fF): at most 7.3 fF more a leg, 51 fF over seven legs. A leg alone is about 0.2 pF, so seven legs and the 200 fF pad already exceed the 0.7 pF controller pad budget with either cell; no bench measures that budget.

ZQ calibration with this cell (bench/zq.py, schematic; CPU per nominal run 38 to 61 s):

| Corner | Run | Codes kept | Ron pull-up | Ron pull-down | RTT60 |
|---|---|---|---|---|---|
| tt | `signoff sim signoff/dapod.toml zq --corner tt` | 22, 29 | 34.41 ohm | 34.39 ohm | 60.22 ohm |
| tt, 10 mismatch samples | same run | 22 to 23, 28 to 32 | 34.19 to 34.60 ohm | 33.58 to 34.57 ohm | 59.80 to 60.45 ohm |
| ss | `--corner ss` | 38, 55 | 34.39 ohm | 34.30 ohm | 60.18 ohm |
| ss, 10 mismatch samples | same run | 37 to 39, 53 to 57 | 34.09 to 34.68 ohm | 33.87 to 34.72 ohm | 59.72 to 60.85 ohm |
| ff | `--corner ff` | 5, 10 | 34.41 ohm | 34.22 ohm | 60.22 ohm |
| ff, 10 mismatch samples | same run | 5 to 6, 8 to 12 | 33.93 to 34.63 ohm | 33.51 to 34.80 ohm | 59.54 to 60.61 ohm |
| ss, 0 °C | `--corner ss --at temp=0 --samples 0` | 57, 45 | 34.42 ohm | 34.38 ohm | 60.23 ohm |
| ff, 1.71 / 1.14 V, 100 °C | `--corner ff --at temp=100 --at vdd=1.71 --at vddq=1.14 --samples 0` | 8, 17 | 34.43 ohm | 34.27 ohm | 60.25 ohm |
| ss, res and cap low, 1.71 / 1.14 V, 0 °C | bench/zq.py with a swapped header | 44, 13 | 34.50 ohm | 34.40 ohm | 60.37 ohm |
| ff, res and cap high, 1.89 / 1.26 V, 0 °C | bench/zq.py with a swapped header | 24, 42 | 34.37 ohm | 34.38 ohm | 60.15 ohm |
| ff, res and cap high, 1.71 / 1.14 V, 100 °C | bench/zq.py with a swapped header | 28, 51 | 34.44 ohm | 34.29 ohm | 60.28 ohm |

Every calibration ended after 384 cycles with no code pinned. The limits are 30.6 to 37.4 ohm for Ron and 54 to 66 ohm for RTT60.

The write path (bench/tx_tb.sp, 32 bits, schematic, its code parameters set to the leg search's codes) gave the same figures as the previous cell within a few picoseconds:

| Run | Codes | Errors | DQ eye at the far end | DQ clock to pad, rise / fall | DQS minus DQ, rise / fall | Write energy | CPU |
|---|---|---|---|---|---|---|---|
| tt, current cell | 22, 29 | 0 | 0.759 V, 578 ps | 573 / 537 ps | −10.0 / −10.4 ps | 8.48 pJ/bit | 122 s |
| tt, previous cell | 31, 29 | 0 | 0.759 V, 581 ps | 568 / 535 ps | −10.0 / −10.4 ps | 8.47 pJ/bit | 128 s |
| ss, 0 °C, current cell | 57, 45 | 0 | 0.719 V, 562 ps | 734 / 683 ps | −16.6 / −12.7 ps | 7.9 pJ/bit | 116 s |

The lane and the model bench were not rerun with this cell. bench/tx_tb.sp still sets codes 31 and 29 as its tt default, which are now the previous cell's.
