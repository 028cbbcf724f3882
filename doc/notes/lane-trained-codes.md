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

## Not run

ff: training on the model stops in the delay calibration there (model-drift-supply-step.md), so the
lane has no codes at ff on the second-cut line.
