# Strobe margin at ss on the train fit

## Finding

With the model fitted on read trains through channel and pad at the transistor lock, and with the slicer
offset measured over twenty mismatch seeds, row strobe_margin (at least 0.17 UI) holds at tt (0.205 UI)
and ff (0.329 UI) and is missed at ss: 0.158 UI on DQ5 at drift step 201, where VDD steps from 1.80 to
1.71 V at 100 °C before the next re-trim (`signoff sim signoff/dapod.toml model --corner ss`, schematic,
model). Just before the step the worst margin is 0.342 UI, and after the re-trim 0.346 UI.

## Cause

Two parts, split by rerunning the drift run of that bench's parameter file (Verilator drift_bench, the
same binary for all three) with one term changed at a time:

| Parameter file | Worst margin |
|---|---|
| as fitted: slicer offsets mean 0.5 mV plus 24.2 mV (3 sigma of seeds 1 to 20) in the fixed pattern | 0.158 UI (step 201, DQ5) |
| the same with the architecture's 20 mV budget in place of the measured 3 sigma | 0.198 UI (step 201, DQ5) |
| the same with the train's early and late terms at zero | 0.159 UI (step 201, DQ5) |

So the measured slicer offset (DR-30) takes 0.040 UI, and the read train's spread at ss (12 ps at code 130)
about 0.001 UI. What the offset acts on is the supply step: the model's strobe path moves 124 ps for the
5% VDD step at code 96, trim 52, against the architecture's 35 ps (signoff/pending, delay_line_supply),
so the sample sits 0.2 UI off the centre until the logic re-trims.

## Attempts

1. dly_bias's output branches four times stronger, so that a train's kick on the bias nodes recovers in
   two edges (doc/notes/strobe-train-settling.md). It took the spread at tt, code 126, from 63.8 to
   41.1 ps, and strobe_margin at tt from 0.197 to 0.205 UI on the train fit. At ss the spread was small
   before (35.7 to 34.0 ps on the delay bench's deck): the model bench on the earlier bias, with the
   20 mV budget, gave 0.201 UI at the same step, against 0.198 UI on the present bias with the budget in
   the table above.

## Left

Either of the circuit fixes that the design review names recovers the row at ss: the slicer's offset
trim, calibrated by the logic (DR-30's fix in the circuit), which removes the 0.040 UI; or a strobe path
whose delay moves less with VDD (the stage's switches set most of its supply sensitivity). Neither is
built. Until then the row is listed in signoff/pending with these figures, and the planted fault
dqs_rx_driver_width, which row strobe_margin catches, can catch nothing and is listed beside it.
