# Planted fault: zq_cal's divider off ratio

## The fault

tests/faults/zq_divider_ratio.patch draws the lower resistor of zq_cal's VDDQ/2 divider 80 µm long
instead of 100 µm, so zq_comp's reference sits near 45% of VDDQ. The pull-up search then keeps a code
at which the replica leg pulls the ZQ pad only to that reference against the 240 ohm resistor, about
298 ohm a leg. The pull-down is searched against a second pull-up replica at the same reference and
lands on that replica's resistance, so it stays at its usual code.

It is a plausible slip: each divider resistor is one instance with its length typed in, and the
connectivity does not change. It is entered in
signoff/dapod.toml with `build = "make netlists"` and `fails = "spec:ron_pu"`.

## Runs

Each run is `signoff sim signoff/dapod.toml zq --corner C --samples 0 -j 1` on a copy of the project
(committed tree and this bench) with the patch applied and `make netlists` run, schematic netlists. The
zq bench measures the driver at the codes that zq_fsm ends with, a pinned search included, and prints
cal_failed beside the figures.

| Corner | Codes kept | cal_failed | Ron pull-up | Ron pull-down | RTT60 | Cycles | Bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 3, 29 | 0 | 42.58 ohm | 34.39 ohm | 74.52 ohm | 384 | 82 s |
| ss | 16, 55 | 0 | 42.54 ohm | 34.30 ohm | 74.45 ohm | 384 | 67 s |
| ff | 32, 32 | 1 | 25.86 ohm | 28.49 ohm | 45.26 ohm | 192 | 53 s |

Row ron_pu (30.6 to 37.4 ohm) gets a figure at every corner and misses at all three; rtt60 misses at all
three; ron_pd misses only at ff. Without the fault the same rows read 34.41, 34.39 and 34.41 ohm pull-up
at tt, ss and ff (ZQ calibration on transistors, Results).

At ff the weakest pull-up code gives about 255 ohm a leg (ZQ calibration on transistors, Planted fault),
still stronger than the 298 ohm the shifted reference asks for, so every trial reads strong, zq_fsm sets
fail after the pull-up search (192 cycles) and restores the codes held before the calibration, 32 and 32
after reset. Those codes are far stronger than the ones the corner needs (5 and 10 in the clean run of
Pull-up code range of the POD leg), so the driver measures 25.86 ohm.

## Open resistor

The same bench at tt with the ZQ resistor left open (`python3 bench/zq.py --corner tt --open`, on a copy
of the committed tree with this bench) reads every pull-up trial strong, sets fail after 192 cycles,
keeps 32 and 32, says that the calibration failed and prints cal_failed = 1 with Ron pull-up 31.26 ohm,
Ron pull-down 33.60 ohm and RTT60 54.70 ohm, 38 s of CPU. These are within the rows' limits: rows
ron_pu, ron_pd and rtt60 judge only the impedance, so a calibration that fails but leaves usable reset
codes passes them, and only cal_failed shows it. No row of the locked limits judges cal_failed.
