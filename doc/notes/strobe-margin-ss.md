# Strobe margin at ss on the train fit

## Finding

With the model fitted on read trains through channel and pad at the transistor lock, and with the slicer
offset measured over twenty mismatch seeds, row strobe_margin (at least 0.17 UI) held at tt (0.205 UI)
and ff (0.329 UI) and was missed at ss: 0.158 UI on DQ5 at drift step 201, where VDD steps from 1.80 to
1.71 V at 100 °C before the next re-trim (`signoff sim signoff/dapod.toml model --corner ss`, schematic,
model). Just before the step the worst margin was 0.342 UI, and after the re-trim 0.346 UI.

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

2. Supply-stable references and the reference search (`signoff sim signoff/dapod.toml model --corner C`,
   schematic, model). dly_bias's reference became an lvt diode's Vgs fed from VDD in place of VDD/3
   (0.2% of current for 1% of VDD against 1%), and dqs_rx's tail reference an lvt Vgs across a resistor
   in place of a resistor from VDD (0.1% against 1.8%, doc/notes/strobe-rx-supply.md). On the delay bench
   without calibration at ss (trim 52, codes 0 to 97) the strobe path's 5% step fell from 118.8 ps to
   109.6 ps with the first and to 102.5 ps with both. The model bench at ss on the first change alone gave
   0.234 UI, but the step itself cost the same 0.18 UI as before: the gain came from the reference that
   training chose (code 36 against 52 before). That led to a fault in the logic's reference search, which
   had set 52 on the earlier fit where its own margin map centres at 37
   (doc/notes/logic-reference-clipped-pass.md); with the search mended, the earlier ss parameter file
   gives 0.201 UI.

## Result

With both references and the mended search, row strobe_margin is met at every corner: 0.241 UI at tt
(DQ1), 0.238 UI at ss (DQ5) and 0.346 UI at ff (DQ1), each at the drift run's supply steps at 100 C before
the next re-trim; training sets reference 37, 37 and 38 (model bench, schematic, one run a corner). The
measured slicer offset (23.1 to 24.2 mV 3 sigma) is in these figures; the slicer's offset trim (DR-30's
circuit fix) is still not built, and the strobe path still moves about three times the architecture's
35 ps for a 5% VDD step at ss (signoff/pending, delay_line_supply).
