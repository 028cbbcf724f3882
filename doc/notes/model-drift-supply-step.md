# Model drift run: the supply step and the line's range

The model bench's drift run (bench `model`, `signoff sim` at tt, ss and ff, schematic netlists) holds every
bit above the 0.17 UI row through the temperature ramp. The step of VDD from 1.8 to 1.71 V at 100 °C then
costs more than the architecture's budget allows, the line is too short for the wraps that follow, and at
ss one bit ends below zero margin. At ff the line is too short for the delay calibration itself. There the
lock (trim 9) lies below the weakest trim that the bench measures (15), so the fitted trim law is
extrapolated.

## What the runs show

| Corner | Worst bit, end of the ramp | Worst bit just after the VDD step | Sample moved by | After the step |
|---|---|---|---|---|
| tt | 0.380 UI | 0.296 UI | 0.084 UI (53 ps) | the next re-centring ends with train_fail (phase 10, bit 0); the logic keeps its codes for the rest of the run; worst 0.296 UI |
| ss | 0.389 UI | 0.276 UI | 0.113 UI (71 ps) | 8 wraps in the last 7 maintenances, bit 1 wrapping one way and back at every re-centring; bit 0, tracked from its fail window, walks 8 codes a maintenance away from the eye and ends at −0.015 UI; re-centring 207 ends with train_fail (phase 10, bit 4) |
| ff | no run: training stops in the delay calibration | | | |

The architecture gives the strobe path 35 ps (0.056 UI) for a 5% core step until the next re-trim. The
fitted strobe path moves 53 ps at tt and 71 ps at ss, so its supply sensitivity is above the 0.5 %/% that
the budget rests on. One re-trim step and one re-centring do not take it all back.

The lines' range at the locked trim is 1.06 UI at tt, 1.09 UI at ss and 0.99 UI at ff (the fitted line at
the trim where the master reaches 2 UI), against the 1.3 UI that a wrap needs to land inside the line. At ss
the bits that wrap after the step land within 0.1 UI of the other end and wrap back at the next re-centring,
as the design review warned for a short line. At ff the master at code 0 is already past 1 UI, so dly_cal's
code sweep finds no 1 UI flip and the calibration fails (cal_fail, phase 1) before any read.

## Status

Open: all three come from the strobe path (supply sensitivity and range) and are for the delay line's
design.
The model follows whatever the delay bench's decks measure, so the figures above move with the cells. The
re-centring's failure after a 0.08 UI jump (about 13 codes at 160 codes per UI, past its 8-code track span)
was for the logic, which now re-sweeps when a tracked edge is lost (logic-recentre-jump.md).

## Attempt 2: the trim law measured down to the ff lock

The model bench measured the master at trims 47, 31 and 15 only, so the ff lock (trim 5 on the
transistor master in the delay bench) lay outside the fitted trim law. Trim 5 was added to the trims the
bench measures (a trim whose master gives no edge in the deck's window is still left out, as at tt and
ss). Run: `python3 bench/model_flow.py --corner ff` (schematic block runs, 510 CPU s).

| Figure | Before | After |
|---|---|---|
| lock trim (model) | 9, extrapolated | 5, as on the transistor master |
| trims left out of the law | | 0 |
| range at the lock | 0.99 UI | 1.00 UI |
| training | cal_fail in phase 1 | cal_fail in phase 1 |

The model's dly_cal still finds no 1 UI flip: at the lock the fitted master at code 0 lies within a
step of 1 UI (1,250 ps less 1.00 UI of range), while the transistor master at ff crosses 1 UI at code 8
(delay bench, range 1.04 UI). A 0.04 UI error in the fitted range decides it. The row stays open at ff
with no figure; the cause is the line's range at the lock, which the design review asks to be at least
1.3 UI, and the fix is in the delay line (k under 85), not in the model.

## The CI run after the pull-up leg was widened

Bench model in `.ci/run` (`signoff run`, schematic, same sources as above but the widened pod_leg) gave
0.289 UI at tt and 0.070 UI at ss, and no figure at ff as in attempt 2. At ss the VDD step at 100 °C
(drift step 201) made bit 0 wrap from code 22 to 159, and from step 202 bits 0 and 1 wrapped back and
forth at every re-centring (margins after each wrap 0.26 to 0.42 UI); the worst, 0.070 UI on bit 2, came
at step 205 with VDDQ at 1.14 V, and that maintenance ended with train_fail (phase 10, bit 7). This is the
short-line wrap of the design review's DR-24, so the row stays open with the line's range.
