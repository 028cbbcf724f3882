# Lane against the model on both slicers

rx_dq has two slicers on one input. The rise slicer is clocked by the delayed strobe's rising edge
(slicer_clk) and the fall slicer by the inverted phase (slicer_clkb), so each strobe crossing at the
pad reaches a slicer through its own edge of the strobe path. The comparison with the model used to
time the rise slicer alone. The strobe path's rise-to-fall difference is 43 to 55 ps, close to a tenth
of a UI, so the fall slicer can sit nearer an eye edge than the rise slicer does (DR-28).

## What is compared

The lane's read run also saves `v(xslice.xreceiver.slicer_clkb)`. With the gate shut the strobe reads
low, so slicer_clkb is high when the receiver leaves reset, and its first rise after that comes from
the preamble toggle's falling crossing. The fall insertion is the median delay from each falling
strobe crossing at the pad to the next slicer_clkb rise, past the first edge after idle, as the
rise insertion is taken from the rising crossings. A fall insertion more than half a UI from the rise
insertion means a lost or extra edge, and the run fails. A missing slicer_clkb vector, or one that never
rises, also fails.

Each slicer's sampling phase is its insertion modulo the UI, after the crossing that starts the bit it
samples. The model's phases come from its settled rise and fall delays (`Model.strobe_ps` and
`Model.fall_ps`) at the lane's codes. Both sides measure the margin in the same way: the eye of all
the compared bits at the lane's reference, and the distance from each slicer's phase to the nearer
eye edge. Both slicers take the same input, so the eye height over 0.55 UI and its error are one
figure for both. `lane.margin_error_pct` is the worse of the two slicers' errors, and
`lane.eye_error_pct` is the eye's error.

| Figure | Meaning |
|---|---|
| `sample_phase_rise_ui`, `sample_phase_fall_ui` | transistor slicers' sampling phases after their pad crossings |
| `model_sample_phase_rise_ui`, `model_sample_phase_fall_ui` | the same from the model |
| `lane_margin_rise_ui`, `lane_margin_fall_ui`, `model_margin_rise_ui`, `model_margin_fall_ui` | margins of each slicer |
| `margin_error_rise_pct`, `margin_error_fall_pct` | model against transistors, each slicer |
| `margin_error_pct`, `eye_error_pct` | the worse slicer's margin error, and the eye's error |
| `strobe_insertion_ps`, `strobe_insertion_fall_ps` | pad crossing to each slicer's clock, settled |

The model bench prints the same split for DQ0 at its trained codes (`margin_rise_dq0_ui`,
`margin_fall_dq0_ui`, `sample_phase_rise_dq0_ui`, `sample_phase_fall_dq0_ui`); `margin_dq0_ui` is now
the worse slicer's, as the model's own margin is.

## Run at tt

`signoff sim signoff/dapod.toml lane --corner tt` (schematic netlists with estimated wire loads, the
model fitted by the model bench inside the lane with the slicer offset of the note on the slicer
offset in the model), on a machine shared with other work:

| Figure | Rise slicer | Fall slicer |
|---|---|---|
| Insertion, pad crossing to slicer clock (transistors) | 1548.7 ps | 1572.2 ps |
| Sampling phase: model, transistors | 0.500, 0.478 UI | 0.530, 0.516 UI |
| Sampling margin: model, transistors | 0.464, 0.451 UI | 0.434, 0.462 UI |
| Margin error | 2.8% | 6.1% |

The trained codes were pull-up 23, pull-down 30, reference 38, trim 29 and delay 127, slip 0 and word
offset 1. The read eye was 428.8 mV on the model and 421.4 mV on transistors (1.8%). The fall slicer
gives the larger margin error, so `margin_error_pct` was 6.1% against 2.8% on the rise slicer alone.
254 bits were compared with no error (127 written, 127 read) over 298 simulated UI. The lane took
4,198 CPU s in all, 1,552 s of it in the model run (92 s of which in the offset samples) and 8.9 CPU
s per simulated UI in the write and read runs.
