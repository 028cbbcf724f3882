# Lane at ss and ff, attempt 2

Rows prbs and prbs_bits were tried again at ss and ff after the first attempt (lane-ss-ff-attempt-1.md)
could not finish the ss read and could not start the ff read. Both rows are met at every corner by
the runs below (`make lane CORNER=tt`, `ss` and `ff`, schematic netlists with estimated wire
loads, the three corners run side by side on one 8-core machine).

## Simulation cost

Three changes, each taken from the review runs of the first lane:

| Change | Why |
|---|---|
| pad_esd on the kit's ESD diode variants (`diode_pd2nw_05v5_esd`, `diode_pw2nd_05v5_esd`), area 26 so that the junction inside is the same 40 µm² | the plain diodes' tiny series resistance held a read burst at about ten Newton iterations a time point, and stopped the ff read at its first point |
| the legs of each pod_driver that share enables as one instance with `m` (seven legs as four instances), the seven dummy first stages of dqs_load as one instance with `m=7` | device count; this needs `ngbehavior=hs` (lane-instance-multiplier.md) |
| the transmit clocks held still in the read run | the serialiser has nothing to send while reading |

The pad capacitance stayed at 200 fF at VDDQ/2 (tt, an .ac run of one pad_esd). A 24-bit read at
ff then started under trap with KLU and ran to the end; a 24-bit read cost 6.2 to 7.2 CPU seconds per
simulated UI at the three corners.

## Sample point at ss

The first 24-bit read at ss had one error in 24 bits: the strobe reached the slicer 0.95 UI after
its crossing at the pad, at the very end of the bit. The lane picked the delay code from the delay
bench's table plus a fixed clock tail per corner, and the delay bench drives dqs_rx straight from
sources with 60 ps edges, not through the channel. At ss that placed the sample about 0.4 UI off.

Fix: before the write and read runs the lane runs a short read of the whole slice (24 bits) at
delay code 0, which measures the strobe insertion through the channels and the read eye's centre
at the slicer input. The delay code is then the lowest one whose table delay over code 0, added to
that insertion, lands nearest the eye's centre. The delay bench runs codes 0 to 79 with `--partial`,
which leaves out codes that swallow strobe pulses (codes 45 and above at ss), so that every corner
has one UI of codes to choose from.

## Result

| Figure | tt | ss | ff |
|---|---|---|---|
| bits compared, errors | 254, 0 | 254, 0 | 254, 0 |
| read eye over 0.55 UI at the slicer input | 432 mV | 406 mV | 454 mV |
| write eye over 0.55 UI at the DRAM pin | 372 mV | 333 mV | 400 mV |
| codes: pull-up, pull-down, reference, delay | 31, 29, 35, 3 | 53, 55, 36, 17 | 9, 9, 35, 32 |
| sample after the eye's centre (rising edges past the first) | 0.017 UI | 0.047 UI | 0.061 UI |
| CPU seconds per simulated UI (probe, write and read; 367 UI) | 5.3 | 4.8 | 6.2 |
| wall time of the write and read runs | 721 s, 887 s | 635 s, 829 s | 996 s, 934 s |

The sample still lands after the eye's centre at ss and ff. The table's delay over code 0 comes from
bursts of two strobe cycles, while the lane's line toggles without a pause. At ss the line at code
17 added 391 ps to the rising insertion in the lane against 340 ps in the delay bench, because the
first-cut stages do not finish their swing within half a strobe period. Training on the model
replaces this pick once the logic is built.
