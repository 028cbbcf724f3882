# Logic: a reference row split by a pass run clipped at the line's end

## Finding

On the ss fit of the model bench (schematic, before the supply-stable references of dly_bias and dqs_rx),
training set the reference to code 52, where the byte's margin map (the drift bench's `+drift_scan`, the
logic's own scan) has its run of references giving every bit 0.3 UI from code 6 to code 68, so its middle
at 37. At 52 the read windows are 74 codes wide against 88 at 37, and the drift run's worst margin was
0.158 UI; the same parameter file trained at 37 gives 0.201 UI.

## Cause

A copy of rtl/vref_search.sv that printed each row's widths showed that one row, reference 35, gave DQ2 a
width of zero. There the bit's eye is 98 to 100 codes wide against 102 codes per UI: the one fail window
that the sweep (every fourth code) hit lay at code 0, and the next one fell between two points, so the row
was a fail point at code 0 and one pass run from code 4 to 160. Neither run is whole (each touches an end of
the line) and not every point passed, so the search counted the bit as having no width. The failed row
split the run of passing references into 6 to 34 and 36 to 68, and the search took the middle of the wider
one. The earlier fix for a bit that passes at every point (doc/notes/logic-reference-all-pass.md) did not
cover a fail window that the sweep hits only at an end.

## Fix

Each bit's width tracker in the search (rtl/width_track.sv since the logic was shared, rtl/window_track.sv
before) also notes whether a pass run of the sweep, clipped runs included, is longer than one UI, and
rtl/vref_search.sv gives a bit whose pass run spans more than one UI the width of codes per UI less one
step, as for a bit that passed everywhere: a pass run longer than one UI can only mean that a fail window
fell between two points. The module test of vref_search (tests/test_rtl_modules.py with
tests/cases/vref_search_tb.sv) has this case (`clipped_pass`: widest at reference 37 with the fail window
at code 0 there) beside whole windows, every point passing and no wide reference.

## Runs

| Run | Reference trained | Worst margin of the drift run |
|---|---|---|
| ss parameter file of the model bench before the change (Verilator drift_bench, logic before the fix) | 52 | 0.158 UI (DQ5, step 201) |
| the same parameter file, logic with the fix | 37 | 0.201 UI (DQ5, step 201) |
