# Bench stage: the delay one unit adds

Bench `stage` of signoff/dly_stage.toml (`python3 bench/stage.py --step`) holds row stage_step: the
largest delay that one unit adds, on the extracted stage, at ss, biased at the trim of least current.

## The run

The deck is bench/stage_tb.sp. The stage under test sits between a stage of its kind, driven by a CMOS
buffer, and the two stages it drives, with the line's 3 fF estimates of the wires between stages. The
bias comes from dly_bias's own netlist (build/cells/dly_bias.spice, made from its schematic by the bench)
at trim 0 with en high, decoupled by its own MIM capacitors, so the bench follows dly_bias as it changes.

One transient turns every unit on in turn. For each unit c there are two slots, the stage under test at
code c and then at c + 1, with the stage before it at c + 1 and the stages after it at c: that is the line
as its code steps from 8c + j to 8c + j + 1 and unit c of stage j turns on. A slot steps the selects
through 1 kohm, waits 400 ps and sends two pulses, edges a clock period (2 UI) apart. The delay of the
second pulse is taken from the stage's input to the output of the stage it drives, so a unit's step
includes what its slower ramp costs the next stage. stage.step_ps is the largest step, by size, over the
twenty units and both senses of the input; the bench also prints the smallest step, the mean, the stage
alone at codes 0 and 20, and k = 8 x (stage at code 0) / (mean step).

`make stage` still runs the bench's other mode, the quarter-UI current search with the mirror bias. That
mode probes the starving devices' vds and vdsat by their schematic names, which an extraction renumbers,
so it runs on the schematic only.

## Figures

ss, trim 0, bench stage's own deck:

| Figure | Schematic, CW1 removed | Extracted layout |
|---|---|---|
| stage_step: largest step (row: 25 ps) | 18.24 ps | 18.66 ps |
| smallest step, mean step | 13.03 ps, 15.98 ps | 11.83 ps, 15.78 ps |
| stage alone at code 0, at code 20 | 110.1 ps, 407.1 ps | 140.1 ps, 430.8 ps |
| rise to fall at code 20 | 101.8 ps | 110.3 ps |
| k at this trim | 55.1 | 71.0 |
| CPU | 40 s | 85 s |

Extracted: `signoff run signoff/dly_stage.toml` (SIGNOFF PASS). Schematic: `python3 bench/stage.py
--step --corner ss`.

## Choices made from runs

- Edges a clock period apart. With edges 1 UI apart (first version of the run, schematic, ss) the stage
  after the one under test lost pulses from unit 12 on: at this trim a stage loaded by twelve units or
  more does not finish its swing within a UI. The line never runs at trim 0 at ss (dly_cal locks at trim
  51 there); the row asks for the trim of least current because it gives the longest step.
- A 20 ps time-step limit and KLU. On eight slots (units 0, 10, 18 and 19, schematic, ss) the steps came
  out within 0.2 ps of those at a 5 ps limit and the delays within 1 ps, in 8.8 CPU s against 19.2 s.
  The whole run on the extraction took 157 CPU s at a 10 ps limit without KLU, over the architecture's
  2 minutes, and 85 s with both.

## Not run

The bench was run at ss only, where the row is held, without mismatch samples. The rest of the byte's
72 stages on the bias (their gates and their kicks) are not in the deck.
