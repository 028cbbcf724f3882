# dly_bias: trim steps without upsets, and a loop that regulates everywhere

dly_bias sets the starving current of the byte's nine strobe lines (the eight lines and the master).
The previous cell switched the reference resistor of its loop with trim5..4 and its output fingers with
trim3..0, so a step across a range boundary (15/16, 31/32, 47/48) first jumped the output by about −37%
or +60% and then waited some 150 to 250 ns for the loop, while dly_cal decided 160 ns after a step. Its
loop also stopped regulating at the fast, hot, low-supply crossing. This note gives the measurements
before the repair, the cell now drawn, its figures, the timing that dly_cal and the sequencer take from
them, and the attempts at the figures that are still missed.

## The cell now

A loop holds one fixed reference current: vref (an lvt diode's Vgs) across RS, through a reference
finger of eight units. The trim never touches the loop. It switches groups of identical units (regular
pfet W = 2, L = 0.25) onto one node, sp, in four ranges: a base of 130 units with bits of 5, 10, 20 and
40 units, range 1 adding 80 with bits of 3, 6, 12 and 24, range 2 adding 128 with 5, 10, 20, 40 and
range 3 adding 208 with 8, 16, 32, 64, so the current goes as about (5, 8, 13, 21) × (26 + trim3..0) and
each range starts one step above the top of the one below. Every group drops the same two series switches
(its bit's and its range's, or two held on), so every unit sees the same drain voltage. All units' gates
sit on pgate, a 40-unit diode fed by the loop's output device MGS; a switched group's channel charge dies
in pgate's low impedance and not in the loop. A regulator (nfet followers into an nfet pair) moves the
gate of the reference finger's cascode so that its drain node sits at sp, so the reference and the DAC
units see the same drain voltage at every trim and supply; it and the loop are fast enough (0.05 pF and
0.45 pF on their poles) that the correction after a step is over within some 40 ns. sp feeds two lvt
cascodes, 800 and 200 units of W = 6 L = 0.75: the first into the bias_n diodes, the second, through
130 Ω, into a 1:4 cascoded nfet mirror that feeds the bias_p diodes. The loop's amplifier has an nfet lvt
input pair, so its output can rise close to VDD; the previous pfet pair ran out of range at the fast,
hot, low-supply crossing. The four output diodes of each side, the capacitors and the ports are as before.

The trim drivers put every switch of one step on one gate level (a NOR, an inverter or a NAND of the
range bits, and the bit switches' inverters), so all switches of a step move within a few ps of each
other; the range switches' pull-ups are weaker than their pull-downs, so a group that leaves breaks
after the one that joins has made.

## Runs

Scratch decks (not kept), schematic netlists from `make netlists`, the kit's model sections for the
process, the resistors and the capacitors as each condition needs, `set num_threads=1`, KLU. The cell
drives its byte load, one dly_stage instance with m = 72 (input low, every select off), and two probe
devices the size of the stage's starving devices (MNB: nfet W = 160 L = 0.35 nf = 20; MPB: pfet lvt W = 400
L = 0.35 nf = 40) with their drains held 0.9 V from their sources; "current" below is a probe's current.
The trim inputs are driven through 1 kΩ with 100 ps ramps.

- DC: an operating point at every trim, at the condition's VDD and at 0.95 times it. Supply sensitivity
  is the current's change in % over 5%; the largest over the 64 trims and both outputs is given.
- One step: from a settled trim (300 ns) to its neighbour, 150 ns recorded at a 100 ps largest step,
  for the pairs 16/15, 32/31, 48/47 (the boundaries), 40/39, 8/7, 24/23 and 56/55, each both ways.
  Against the DC currents of the two trims: "wrong way" is the largest excursion against the step's
  direction and "past" the largest beyond the new value, in steps; "within a quarter step after" the
  last time the current is more than a quarter step from its new DC value; "at 37 ns" the error 37 ns
  after the change.

| Name | Transistors | Resistors, capacitors | VDD | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.80 V | 25 °C |
| ss | ss | high | 1.71 V | 100 °C |
| ff | ff | low | 1.89 V | 0 °C |
| ss, cold | ss | high | 1.71 V | 0 °C |
| ff, hot, low supply | ff | low | 1.71 V | 100 °C |
| ss, low passives | ss | low | 1.71 V | 100 °C |
| ff, high passives | ff | high | 1.89 V | 0 °C |

## Before the repair

The previous cell (the last commit's cells/dly_bias.sch), same load and probes. The one-step runs held
each trim 600 ns in the sequence 14, 15, 16, 15, 30, 31, 32, 31, 46, 47, 48, 47 at a 0.5 ns step.

| Condition | n span, p span | Supply sensitivity n, p (worst trim) | fb − vref | Boundary step, worst off at 40 ns, at 160 ns | Boundary step within 1% after | Steps inside a range, within 1% after |
|---|---|---|---|---|---|---|
| tt | 6.79, 5.49 | 0.70, 0.56 %/% | 4.3 to 18.7 mV | +54.4%, +30.8% | 180 ns | 2.4 ns |
| ss | 6.55, 5.33 | 0.90, 0.81 %/% | 3.9 to 23.4 mV | +57.6%, +38.7% | 238 ns | 2.8 ns |
| ff | 6.62, 5.29 | 0.74, 0.75 %/% | 9.0 to 43.2 mV | +48.2%, +23.3% | 153 ns | 2.3 ns |
| ss, cold | 6.87, 5.75 | 0.93, 0.70 %/% | −1.1 to 4.5 mV | +59.9%, +40.6% | 190 ns | 2.3 ns |
| ff, hot, low supply | 5.42, 4.44 | 1.33, 1.12 %/% | 20.6 to 130.0 mV | +45.9%, +29.8% | 222 ns | 2.8 ns |
| ss, low passives | 6.00, 5.06 | 1.50, 1.37 %/% | 0.5 to 15.6 mV | +55.4%, +35.2% | 241 ns | 2.7 ns |
| ff, high passives | 6.58, 5.15 | 1.00, 0.96 %/% | 14.8 to 64.2 mV | +48.5%, +23.3% | 151 ns | 2.3 ns |

A step down across a boundary overshot by +56 to +73% and a step up by −34 to −40% within 20 ns, both
then decaying with the loop. The trim was not monotonic at three crossings: the range joins went back by
up to 2.88% (n) and 3.73% (p) at the fast, hot, low-supply crossing, 0.71% and 4.10% with low passives,
and 0.57% (p) with high passives, and by 0.11% (p, 47 to 48) at ss. The cell drew 2.13, 4.89 and 13.77 mA
at trims 0, 28 and 63 at tt.

## After

The drawn cell, the same decks with its netlist.

| Condition | n current, trim 0 to 63 (span) | p current (span) | Largest step n, p | Supply sensitivity n, p (worst trim) | fb − vref | Cell current at trims 0, 28, 63 |
|---|---|---|---|---|---|---|
| tt | 1.90 to 12.27 mA (6.45) | 2.38 to 12.56 mA (5.27) | 3.80, 3.42% | 0.059, 0.031 %/% | 2.8 to 4.9 mV | 3.19, 6.12, 15.39 mA |
| ss | 1.57 to 10.09 mA (6.41) | 1.98 to 10.51 mA (5.29) | 3.79, 3.43% | 0.064, 0.125 %/% | 2.5 to 4.7 mV | 2.61, 5.04, 12.73 mA |
| ff | 2.25 to 14.48 mA (6.44) | 2.88 to 14.94 mA (5.18) | 3.79, 3.39% | 0.075, 0.046 %/% | 4.4 to 6.4 mV | 3.80, 7.28, 18.22 mA |
| ss, cold | 1.75 to 11.33 mA (6.49) | 2.05 to 11.21 mA (5.46) | 3.81, 3.47% | 0.038, 0.063 %/% | −1.0 to 1.6 mV | 2.91, 5.62, 14.19 mA |
| ff, hot, low supply | 2.04 to 12.97 mA (6.35) | 2.82 to 14.19 mA (5.04) | 3.78, 3.37% | 0.153, **0.391** %/% | 4.4 to 6.8 mV | 3.42, 6.59, 16.71 mA |
| ss, low passives | 2.22 to 13.96 mA (6.28) | 2.70 to 15.00 mA (5.56) | 3.79, 3.54% | **0.333, 0.580** %/% | −3.4 to 2.9 mV | 3.72, 7.24, 18.81 mA |
| ff, high passives | 1.62 to 10.45 mA (6.46) | 2.17 to 10.95 mA (5.05) | 3.80, 3.34% | 0.083, 0.058 %/% | 6.3 to 8.0 mV | 2.73, 5.20, 12.93 mA |

Every step is positive at every condition (smallest 2.27% n, 2.01% p), so the trim is monotonic in DC.
The loop error stays within 8 mV everywhere. The supply sensitivity is under 0.16 %/% at every trim at
five of the seven conditions; at the fast, hot, low-supply crossing it passes 0.3 %/% at trims 60 to 63
(p side), and with low passives at trims 51 to 63 (p side from 51, n side at 63): there the lvt cascodes
and the mirror have least headroom (bias_n at 1.24 V, bias_p 1.06 V below VDD at trim 63).

| Condition | Wrong way n, p | Past n, p | Within a quarter step after n, p | Error at 37 ns n, p |
|---|---|---|---|---|
| tt | 0.19, 0.04 step | 0.03, 0.02 | 8.6, 13.1 ns | 0.026, 0.022 step |
| ss | 0.19, 0.04 step | 0.03, 0.02 | 12.5, 17.4 ns | 0.008, 0.038 step |
| ff | 0.22, 0.05 step | 0.04, 0.03 | 6.8, 12.0 ns | 0.017, 0.020 step |
| ss, cold | 0.19, 0.06 step | 0.02, 0.02 | 11.0, 15.2 ns | 0.013, 0.026 step |
| ff, hot, low supply | 0.20, 0.04 step | 0.04, 0.04 | 11.6, 16.5 ns | 0.038, 0.031 step |
| ss, low passives | 0.21, 0.06 step | 0.05, 0.05 | 20.0, **24.4** ns | 0.058, 0.099 step |
| ff, high passives | **0.36**, 0.10 step | 0.06, 0.01 | 5.7, 13.9 ns | 0.015, 0.021 step |

The wrong-way excursions are on the n side, largest on the steps down across a boundary (16 → 15 and
32 → 31 at 0.36 step with high passives, 0.19 to 0.22 elsewhere), and last about a nanosecond: beyond
0.1 step from 0.31 to 1.45 ns after the change with high passives, 0.36 to 0.92 ns at tt. They are the
channel and junction charge of the groups that switch, reaching bias_n through the output cascodes
before pgate takes it up. The slowest settling is a tail on both sides at the high trims with low
passives (55 → 56: 0.10 step short at 37 ns, 0.03 at 57 ns): a step moves sp, and until the regulator and
the loop have brought the reference finger to the same drain voltage the units are off by their output
conductance.

**A start's jump to trim 63.** A long calibration first sets trim 63 from wherever the trim was. From
trim 0 the current is within a quarter step of trim 63's after 48 ns (ff, high passives) to 107 ns at ss
and 143 ns with low passives, where it first overshoots by 1.44 steps at 97 ns.

**Power-up.** From a 10 ns supply ramp at trim 28 with en tied to VDD, the n current is within 1% of its
final value after 157 ns (ff) to 338 ns (ss, cold): tt 209, ss 256, fast, hot, low supply 161, low
passives 258, high passives 183 ns, against 166 to 273 ns for the previous cell (DR-34).

**Supply current.** The cell draws more than before: 6.12 against 4.89 mA at tt, trim 28. Beside the
output diodes' own currents (half of each probe's current, four diodes of one eighth each side) it now
draws 1.04 mA at trim 0 and 2.98 mA at trim 63 at tt, against 0.03 and 1.05 mA before: the loop, the
regulator, the reference copies and the cascode bias, and the 1:4 mirror's input, which carries a fifth
of the DAC's current.

## dly_cal and the sequencer

dly_cal reads the master's slicers through dapod_top's two flops, so a decision made SETTLE + 1 cycles
after a trim change reads the slicers as they stood SETTLE − 1 cycles after it. SETTLE = 6 gives 50 ns
against 24.4 ns, the slowest one-step settling to a quarter step above (p side, ss transistors with low
passives), 2.0 times over, and the error is under 0.1 step already at 37 ns; a step takes 70 ns in place
of 170 ns. A long calibration waits START_SETTLE = 32 cycles before its first decision at trim 63: the
slicers are then read 300 ns after the jump, against the 143 ns of the jump from trim 0 with low
passives. The sequencer (dapod_ctrl) waits RETRIM_WAIT = 6 cycles, dly_cal's SETTLE, after dly_cal
finishes a re-trim, whose last step may move the trim as it finishes, before it re-centres; the logic
bench's re-trim case checks that no re-centring starts sooner than dly_cal's SETTLE after the trim last
moved (with the wait set to 0 by hand, the case misses: 7 of 11 re-centrings came early). The model's
master answers MASTER_SETTLE_PS = 27 ns after a change (the bias's 24.4 ns and the line).

## The delay bench

The bench now also runs, at the lock, two master transients at dly_cal's own timing: the trim search's
last steps (settled two trims above the lock, then one step every SETTLE + 1 cycles down to the lock) and
the range boundary nearest the lock (settled one trim above it, down across it and back up). Each
decision is read as dly_cal reads it and set against the settled run of its trim, one trim a run from
its own operating point. The search run starts two trims above the lock, not at 63, because every step
costs 70 ns of master simulation (about 35 CPU s) and a step's error is under 0.1 step by 37 ns and
under 0.03 by 97 ns at every condition above, so the steps before the second one add little; the jump to
63 is the start's own case, covered by START_SETTLE above. The bench also runs
dly_bias alone at every trim at the corner's VDD and 5% below, with the probes above, for the bias's
supply sensitivity, loop error, span, steps and supply current. The bench's CPU is in
doc/notes/delay-bench-cost.md.

Bench delay on the extracted stage, as `make layout` runs it (`python3 bench/delay.py --corner C --dir
build/delay/C --jobs 2`); ss and ff gave the same figures in CI:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock; boundary crossed down and back | 32; 31/32 | 58; 47/48 | 17; 15/16 |
| Decisions equal to the settled runs'; stepped lock equal to the settled lock | yes; yes | yes; yes | yes; yes |
| Largest delay error at a decision (steps, ps) | 0.056, 1.02 | 0.068, 0.69 | 0.086, 1.96 |
| Bias supply sensitivity, worst trim and at the lock | 0.060, 0.037 %/% | 0.127, 0.087 %/% | 0.075, 0.068 %/% |
| Loop error, worst trim | 4.9 mV | 4.7 mV | 6.4 mV |
| Span (n), largest step | 6.52, 3.82% | 6.47, 3.81% | 6.53, 3.82% |
| Cell supply current at the lock, at trim 63 | 6.66, 15.39 mA | 11.27, 12.73 mA | 5.54, 18.22 mA |

## Attempts

At the rows that stay missed, in the order tried; each on the scratch decks above at the conditions
named.

Monotonic move (DR-31) — wrong-way excursion of up to 0.36 step (table above):

1. Per-range loops (the previous cell's ranges kept, each range's resistor in its own loop, the output
   switched between loops): the idle loops drift while off and the switch-over still jumps; dropped.
2. Fixed reference and ranges switched at the output fingers, lvt units W = 4 L = 1 behind single
   decoded switches: the steps settle in nanoseconds, but each switched group dumps its channel charge
   into sp and the output moves the wrong way by up to 0.7 step; lvt's steep output conductance also
   compressed the law by 14%.
3. Per-group and per-range cascodes (a switched group's drain held by its own cascode): the cascode
   gates kicked pcas, and off groups' drains drifted slowly, which brought back a tail of tens of ns.
4. An NMOS DAC in place of the PMOS units: no better on the charge and less headroom under bias_n.
5. Short regular units (W = 2, L = 0.25) and two series switches for every group: the charge of a step
   fell about four times (wrong way 0.16 to 0.23 step at six conditions, 0.34 step with high passives).
6. Make-before-break drivers (three gate levels, the last with a 6:1 weaker pull-up): no change beyond
   a few hundredths of a step; kept for the order of switching.
7. pgate on a 40-unit diode (its low impedance takes a group's kick) and the loop's capacitor moved to
   ctl: kept; the rest of the wrong-way swing comes through the output cascodes' own gate-drain charge.

Settling to within a quarter step before dly_cal decides, measured against the settled (DC) current:

1. The first drawn cut had the loop's dominant pole on 7 pF (CCTL, 60 × 60 um) and the regulator on
   0.8 pF (CREG, 20 × 20 um). Measured against the value 80 ns after a step it looked settled within
   18 ns; against DC it was still 0.30 to 0.32 step short at 37 ns and 0.24 to 0.26 at 77 ns at trim 56
   with low passives (0.19 and 0.11 at ss), a tail of the loop's correction.
2. On the prototype, ss with low passives, steps 55 → 56, 47 → 48 and 8 → 7, error at 37 ns: CCTL 1.8 pF
   0.26 step; 3.2 pF 0.29; twice the loop's tail current 0.31; 1.8 pF with 0.2 pF on the regulator 0.24;
   0.8 pF 0.22; 0.8 and 0.2 pF 0.17; 0.8 and 0.05 pF 0.15; 0.45 and 0.05 pF 0.10; 0.2 and 0.05 pF 0.06.
3. 0.2 and 0.05 pF overshot by 0.13 step and rang (0.025 step left at 97 ns) with high passives; 0.45 and
   0.05 pF (CCTL 15 × 15 um, CREG 5 × 5 um) overshoot by at most 0.06 step at every condition and are
   drawn.

Supply sensitivity at the top trims with low passives and at the fast, hot, low-supply crossing:

1. Output cascodes with a fixed gate: their Vsg moved with the trim and the split between the bias_n
   and bias_p outputs followed VDD; replaced by the regulator that holds the reference finger's drain at
   sp.
2. The reference finger's cascode gate tied to the output cascodes' (no regulator): vref crept with the
   trim (0.3 to 1.0 %/% at high trims).
3. 130 Ω (RK) in the bias_p share, so that both output cascodes see about the same drain: the split no
   longer follows VDD at tt, ss and ff; what remains is headroom: at trim 63 with low passives bias_n is
   1.24 V and the mirror's drain under bias_p 0.65 V, so the cascodes leave saturation first at the low
   supply. More headroom needs a smaller drop in the units (larger or lvt units, which bring back the
   charge of attempt 2) or a lower top current.

Start-up: with the regulator the cell first settled into a state with ctl and pcasf both off; MSU1 to
MSU3 lift ctl while fb is low, and MGS grew to W = 60 to stay saturated with pgate down to 0.42 V.

## Not run

The cell with all nine lines switching on its outputs during a trim step (the delay bench's stepped
master runs have the master's own line switching, not the eight others); mismatch; the layout.
