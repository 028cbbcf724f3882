# Lane on the codes trained on the model

The lane used to pick its own codes: a binary search of one pod_leg, the reference nearest the middle
of the read swing, the whole delay bench for the trim and every code's delay, and a 24-bit read at
code 0 for the strobe insertion through the channels. The design review (DR-21) asks for the codes
that the RTL finds. The lane now runs the model bench in its own folder and takes DQ0's codes from
the training at the corner's own temperature and supplies; it searches nothing itself.

## Runs

`python3 bench/lane.py --corner C` on the second-cut line (schematic with estimated wire loads), tt in
the project tree and ss in a clean checkout of the same sources, each beside other jobs on one 8-core
machine.

| Figure | tt | ss |
|---|---|---|
| Codes trained on the model: pull-up, pull-down, reference, trim, delay | 23, 30, 35, 21, 22 | 38, 54, 34, 48, 8 |
| The same from the transistor searches before (trim from dly_cal on the transistor master) | 22, 29, 36, 24, 46 | 38, 55, 36, 51, 15 |
| PRBS7 bits compared, errors | 254, 0 | 254, 0 |
| Read eye: model, transistors, error | 428.8, 428.8 mV, 0.005% | 405.4, 405.6 mV, 0.06% |
| Sampling margin: model, transistors, error | 0.433, 0.462 UI, 6.2% | 0.444, 0.401 UI, 10.7% |
| Sample phase after the pad crossing: model, transistors | 0.447, 0.490 UI | 0.462, 0.574 UI |
| Transistor sample against the read eye's centre | 0.088 UI early | 0.004 UI early |
| Model bench inside the lane: CPU, wall | 360 s, 244 s | |
| Write and read runs: CPU per simulated UI | 6.1 s | 6.1 s |

The eye heights agree closely because the model's pulse response is fitted to a transistor channel
run at the same corner. The sampling phase is where the two differ: the model places the slicer clock
27 ps (tt) and 70 ps (ss) earlier than the transistors do. The model's strobe path comes from the
delay bench's decks, which drive dqs_rx from sources with 60 ps edges, while in the lane the strobe
arrives through the channel and the pad; the slower edges there are the likely cause, not yet shown
by a run of dqs_rx at both slopes.
The margin errors stay within the 20% of rows eye_agreement and margin_agreement at both corners.

## The line with the master's replica

The strobe line then changed (strobe-master-replica.md: the master samples through a replica of its
own overhead, and the units grew to 3.3 um), and the lane began to play the two-clock read preamble with
one toggle that the sequencer now sets (logic-isolated-bursts.md). `python3 bench/lane.py --corner tt`
on those sources, in a clean checkout:

| Figure | tt |
|---|---|
| Codes trained on the model: pull-up, pull-down, reference, trim, delay | 23, 30, 37, 25, 126 |
| PRBS7 bits compared, errors | 254, 0 |
| First compared bit: from the strobe insertion, from the data | 12, 12 |
| Read eye: model, transistors, error | 428.8, 428.7 mV, 0.02% |
| Sampling margin: model, transistors, error | 0.467, 0.389 UI, 20.1% |
| Sample phase after the pad crossing: model, transistors | 0.471, 0.593 UI |
| Transistor sample against the read eye's centre | 0.015 UI late |
| Write and read runs: CPU per simulated UI | 7.0 s |
| Model's strobe margin over the drift run (the model bench inside the lane) | 0.189 UI |

With 1.5 UI of range the window at code 0 is clipped, so read_centre takes the next one, one UI up
the line at code 126. There the model places the slicer clock 76 ps earlier than the transistors,
against 27 ps at code 22 on the old line, and the margin error reaches 20.1%, just over row
margin_agreement's 20%. This is the first recorded attempt at that row.

Likely cause, not yet shown by a run: the model fits the strobe path at the strongest trim (63) over codes 0 to 159 and takes every
other trim by scaling the whole line with the trim law that the master gives at code 160. The locked
trim at tt is 25, far from 63, and the error grows with code (about 0.5 ps a code), so the scaled
slope is short. The fix to try next: fit the line's codes at a trim near the lock (or at two trims)
and refer the coefficients to trim 63 through the same law, which leaves the model's equations as
they are.

## CI run on the line with the master's replica

Bench lane in `.ci/run` on a clean clone (`signoff run`, the three corners beside the other benches):

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes trained: pull-up, pull-down, reference, trim, delay | 23, 30, 33, 25, 126 | 38, 54, 37, 47, 103 | 5, 10, 37, 8, 30 |
| PRBS7 bits compared, errors | 254, 0 | 254, 0 | 254, 0 |
| Eye error | 0.02% | 0.04% | 0.12% |
| Sampling margin: model, transistors, error | 0.447, 0.376 UI, 18.9% | 0.448, 0.371 UI, 20.6% | 0.456, 0.421 UI, 8.3% |
| Sample phase: model, transistors | 0.471, 0.593 UI | 0.451, 0.610 UI | 0.459, 0.443 UI |
| CPU per simulated UI | 6.9 s | 6.4 s | 8.1 s |

Row margin_agreement is met at tt and ff and missed at ss by 0.6%, where the trained code is 103 and the
model's slicer clock is 0.16 UI early. At ff the trained code is 30 and the two agree within 0.02 UI,
which fits the cause suggested above: the error grows with code. At tt the CI run trained the reference
to code 33 where the standalone run above trained it to 37, from the same sources with signoff's corner
header in place of tools/corner_header.py's; the cause was not traced.
