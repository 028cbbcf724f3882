# ZQ calibration on transistors

zq_cal holds three pod_leg replicas, the VDDQ/2 divider, the sense selection and zq_comp. The first
pull-up replica drives the ZQ pad against the 240 ohm resistor to VSS. The second pull-up replica, at the
same code but without the half-step finger, and the pull-down replica meet at a node of their own (mid).
zq_comp always compares its inp with VDDQ/2 on inn; sense_pd connects inp to the pad or to mid through a
pass gate, so both searches use the same comparator input with the same sense.

zq_fsm searches the pull-up code first, with the half-step finger on: a trial is weak while the pad stays
below VDDQ/2. The code it keeps is the last weak trial plus one, which with the half step added is the
code nearest 240 ohm. It then searches the pull-down code against the second replica at that code; a
trial is weak while mid stays above VDDQ/2. A comparator offset moves the pull-up's threshold, and the
pull-down, sensed at the same point, lands on the resistance of the first replica at the offset-free
threshold, so the offset cancels there. The found codes are for the legs with the half-step finger off,
which is how zq_fsm leaves it.

| zq_cal port | Use |
|---|---|
| zq | the ZQ pad behind its pad_esd |
| clk | comparator clock: the logic's clk divided by eight |
| sense_pd | 0: pad, 1: mid |
| half | half-step finger of the first pull-up replica and the pull-down replica |
| pu_code[5:0], pd_code[5:0] | replica codes (the driver takes the same codes) |
| comp | zq_comp output, high when the sensed node is above VDDQ/2 |

zq_comp decides once every eight clk cycles ('Cost of the ZQ calibration run' explains why), so each
32-cycle trial of a long calibration reads a decision taken at least 21 cycles after its code changed,
and a short trial waits 14 cycles. A long calibration takes 384 cycles from start to done in the
transistor runs (385 counted from the start pulse in the module test), against the 448-cycle budget; a
short one at most 57 in the module test, against 64.

## Results

All figures are from the schematic netlists with estimated wire loads. The corner runs are `signoff sim
signoff/dapod.toml zq --corner C --samples 0`; the mismatch run is the same at tt with `--samples 10`.
The runs in this table were repeated after the last change to the bench (the early stop after done) with
the same figures; CPU is the bench's own figure (ngspice and Icarus) in those last runs, on a machine
shared with other runs.

| Corner | Pull-up, pull-down code | Ron pull-up | Ron pull-down | RTT60 | Cycles | CPU |
|---|---|---|---|---|---|---|
| tt | 32, 30 | 34.23 ohm | 34.13 ohm | 59.90 ohm | 384 | 46 to 53 s |
| ss | 53, 55 | 34.29 ohm | 34.30 ohm | 60.01 ohm | 384 | 38 to 48 s |
| ff | 9, 9 | 34.50 ohm | 34.53 ohm | 60.37 ohm | 384 | 50 to 58 s |
| tt, 10 mismatch samples | 31 to 32, 27 to 31 | 34.23 to 34.58 ohm | 33.85 to 34.75 ohm | 59.91 to 60.63 ohm | 384 | 41 to 55 s |

The pull-up leg was then widened (doc/notes/tx-leg-code-range.md) and the same runs repeated:

| Corner | Pull-up, pull-down code | Ron pull-up | Ron pull-down | RTT60 | Cycles |
|---|---|---|---|---|---|
| tt | 22, 29 | 34.41 ohm | 34.39 ohm | 60.22 ohm | 384 |
| ss | 38, 55 | 34.39 ohm | 34.30 ohm | 60.18 ohm | 384 |
| ff | 5, 10 | 34.41 ohm | 34.22 ohm | 60.22 ohm | 384 |
| 10 mismatch samples at each corner | | worst 34.68 ohm | worst 34.80 ohm | | 384 |

The limits are 30.6 to 37.4 ohm for Ron and 54 to 66 ohm for RTT60. In every mismatch sample the replica
pad voltage read back in the driver run agreed within 1 µV with the one at the end of the calibration,
which shows that both runs drew the same replica and comparator devices.

With the ZQ resistor open (`python3 bench/zq.py --corner tt --open`) the pad sits at VDDQ, every pull-up
trial reads strong, and zq_fsm sets fail after 192 cycles with the codes held before (32, 32); the bench
prints the codes and cycles and says the calibration failed. It then measures the driver at the codes
zq_fsm kept and prints them with zq.cal_failed = 1 (31.26 and 33.60 ohm, RTT60 54.70 ohm at tt), so a
slip that pins the search still gives a figure. No locked row judges zq.cal_failed; the logic bench's
row logic_zq_open holds the flag.

## Crossed corners

Two runs of `bench/zq.py` with hand-made headers, VDD 1.71 V and VDDQ 1.14 V, resistors and capacitors at
the opposite corner to the transistors:

| Corner | Codes | Ron pull-up | Ron pull-down | RTT60 |
|---|---|---|---|---|
| ff transistors, res and cap high, 100 °C | 38, 51 | 34.42 ohm | 34.29 ohm | 60.23 ohm |
| ss transistors, res and cap low, 0 °C | calibration failed after 192 cycles | | | |
| the same after the pull-up was widened | 44, 13 | 34.50 ohm | 34.40 ohm | 60.37 ohm |

At ss, 0 °C, res low and VDDQ 1.14 V the pull-up leg spans 243.7 to 408.4 ohm over its codes
(bench/leg_search.py with the same header), so 240 ohm lies beyond code 63 and the search pins there.
Code 63 would give 34.8 ohm, inside the limit, but a pinned code is a failed calibration. The pull-down
spans 166.1 to 271.5 ohm there and is not short. The signoff corners do not include this case; the
pull-up base finger needed more strength for it, and the widened pull-up (doc/notes/tx-leg-code-range.md)
now reaches it, as the last row shows.

## zq_comp

zq_comp is an nfet_01v8_lvt preamplifier with resistor loads (gain 11 at tt, 10 at ss) into a StrongARM
latch, whose outputs drive equal inverters and a NOR2 SR latch; the notes 'Input pair of the ZQ
comparator' and 'Hysteresis of the ZQ comparator' give the reasons. Its figures come from
characterisation runs of the cell alone (a ramp deck and a step deck, not kept as benches), with the
cell's netlist from `make netlists`:

| Figure | Value | Run |
|---|---|---|
| Offset, 20 mismatch samples at tt (inputs at 0.6 V) | mean 0.11 mV, sigma 0.92 mV (3 sigma 2.8 mV), −1.9 to +1.7 mV | ramp of inp through inn at 20 mV/µs, output read before each clock rise (seeds 1 to 20) |
| Offset, 10 mismatch samples at ss (inputs at 0.57 V) | mean 0.48 mV, sigma 1.07 mV (3 sigma 3.2 mV), −1.1 to +1.9 mV | same ramp, seeds 1 to 10 |
| Flip points without mismatch | +0.1 and −0.1 mV going up and down at tt, ss and ff | same ramp, 0.2 mV per decision |
| Clock to output, 0.5 mV overdrive after a −10 mV input | 0.98 ns ss, 0.74 ns tt, 0.59 ns ff | step 4.9 ns before the clock rise |
| Supply current | 174 µA tt, 136 µA ss, 253 µA ff | operating point, clock low, inputs at VDDQ/2 |

## Planted fault

tests/faults/zq_divider_ratio.patch draws the divider's lower resistor 80 µm long instead of 100 µm,
which puts the reference near 45% of VDDQ. On a patched copy (`signoff sim ... zq --samples 0`):

| Corner | Codes | Ron pull-up | Ron pull-down | RTT60 |
|---|---|---|---|---|
| tt | 7, 29 | 42.79 ohm | 34.39 ohm | 74.88 ohm |
| ss | 24, 55 | 42.74 ohm | 34.30 ohm | 74.80 ohm |
| ff | calibration failed after 192 cycles | | | |

The pull-up search aims at about 299 ohm a leg, and at ff the weakest pull-up code gives 263 ohm (255 ohm
with the widened pull-up), so the search pins. At first the bench then stopped with no figure, and the
fault was left out of signoff/dapod.toml. Now the bench measures the driver at the codes kept (25.86 ohm
pulling up at ff, doc/notes/faults-zq-divider.md), and the fault is entered. The other planted circuit
fault of this bench is tests/faults/driver_leg_multiplier.patch
(the grouped write-only legs of pod_driver at m=2), which moves Ron to 39.9 ohm at tt without touching
the calibration. The leg ranges of bench/leg_search.py (157.4 to 263.0 ohm at ff, 223.7 to 374.9 ohm at ss,
pull-up) leave no fault of zq_cal or zq_comp that moves row ron_pu without pinning the search at one
corner: the row's window is 214 to 262 ohm a leg, so a target above it pins the search at ff and a
target below it pins the search at ss.
