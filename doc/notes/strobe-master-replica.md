# Strobe line: the master's sampled-clock replica and larger units

This is the third attempt at the strobe_margin row; the first two are in the note "Model drift run: the
supply step and the line's range". The row failed because the line's range at the lock was 0.98 to
1.04 UI, against the 1.3 UI that a wrap needs. This attempt lengthens the line at the lock and lowers its
fixed load k, and brings the range at the lock to 1.38 to 1.46 UI at ss, tt and ff. All figures are from
the schematic with estimated wire loads.

## Design

The line's range at the lock is 160 / (160 + k) of the line's delay at code 160, where k is the stage's
fixed load in units. Two changes raise it.

**The master samples through a replica of its own overhead.** dly_master used to clock its slicers with
the line's output and sample ck800 itself, so dly_cal held the whole master (enable gate, line, clock
buffer, slicer) at 2 UI and the line alone at 2 UI less 150 to 250 ps. Each of the four ck800 phases now
reaches its slicer through a dly_replica (spice level): a copy of the enable gate loaded by a first stage's
switch gates, two 2/1 inverters (the first into a 2 x 2 um MIM), and a copy of the clock buffer. The
overhead cancels, and the lock holds the line alone at 2 UI plus the replica's excess over the overhead.
That excess is larger at ss than at ff, as for any CMOS delay, which suits the line: at ss, where the stage
is switch-limited, a longer line needs much less current, and at ff the longer line gives the range.

**Larger units.** dly_stage's units are 3.3 x 3.3 um MIMs (about 24 fF) instead of 2.7 x 2.7 um, with
the unit switch at W = 1.5 instead of 1 so its time constant stays at 24 ps. k is mostly the next stage's
switch gates and does not grow with the unit, so larger units lower it. The line at ss had been sized to
reach 2 UI less the master's overhead at the top of the trim; with the overhead cancelled it may be slower,
which is what leaves room for the larger units.

dly_bias is unchanged.

| Cell | Change | Reason |
|---|---|---|
| spice/dly_replica.sp (new) | enable gate copy, two 2/1 inverters (2 x 2 um MIM on the first), clock buffer copy | the slicers sample ck800 as late as the line's own overhead and a little more |
| spice/dly_master.sp | four dly_replica, one per phase (fed with the phase's complement); the slicers take their outputs | lock on the line alone |
| cells/dly_stage.sch | units 3.3 x 3.3 um, unit switch W = 1.5 | k 118 to 81 at ff, 100 to 72 at tt, 93 to 69 at ss |

## The bench's master delay

bench/delay.py's master deck now reads the crossing of the sampled phases (ck800_d against ck800b_d
inside dly_master) with the slicer clock. The master delay it returns is the slicer clock's rise less that
crossing for the same ck800 rise: the delay the slicers see, which dly_cal holds at 2 UI. It is below zero
at a strong trim and a low code (the slicers then sample before the replica's copy of their edge), and the
bench accepts that. The model bench fits master_ps as this delay less the line's, so master_ps is now the
overhead less the replica's delay, a few tens of ps below zero, and the model's lock (master_ps plus the
line at code 160 at least 2 UI) stays right with no change to bench/model_flow.py. The raw delay from ck800
to the slicer clock is still bounded, now at 2,800 ps.

Two more changes keep the master deck right with the longer line. A code slot is now three clock periods
(was two), so an edge of one slot leaves the line before the next slot's selects move. And a list of codes
that jumps by more than four codes runs as separate transients: in a trial at ff, trim 15, codes 0 and 160
in one run, the edge in flight when all 160 units switched on was swallowed, and the slicer clock's rises
were then paired with the wrong ck800 rises. The model bench's master run at codes 0, 80 and 160 is such a
list. The trim search and the code sweep step one code at a time and are unaffected.

## Figures

`python3 bench/delay.py --corner C` (ff with two jobs, ss and tt with one), calibration by rtl/dly_cal.sv
from reset, from trim 0 and from trim 32, all three alike; then every code 0 to 160. Before: the second
cut, from the note "Strobe path, second cut trials". k: `python3 bench/stage.py --corner C` (stage at its
top code a quarter UI).

| Figure | ss before | ss after | tt before | tt after | ff before | ff after | Budget |
|---|---|---|---|---|---|---|---|
| trim found | 51 | 52 | 24 | 28 | 5 | 10 | 2 codes spare at each end |
| code_1ui, code_1p5ui, codes per UI | 5, 86, 162 | 60, 109, 98 | 12, 86, 148 | 55, 105, 100 | 8, 79, 142 | 47, 99, 104 | |
| largest step | 5.0 ps | 7.0 ps | 5.9 ps | 7.4 ps | 7.0 ps | 8.9 ps | 25 ps at ss |
| range, codes 0 to 160 | 0.98 UI | 1.46 UI | 1.02 UI | 1.42 UI | 1.04 UI | 1.38 UI | 1.0 UI at ff; 1.3 UI |
| insertion (dqs_rx and the line at code 0) | 763 ps | 777 ps | 678 ps | 673 ps | 634 ps | 609 ps | 750 ps at ss |
| first-edge error (code 160) | 14.8 ps | 52.2 ps | 19.4 ps | 43.8 ps | 44.7 ps | 46.7 ps | 10 ps |
| rise-to-fall difference | 36.7 ps | 55.3 ps | 35.5 ps | 42.9 ps | 47.8 ps | 50.8 ps | 25 ps |
| supply, 5% down, worst used code | 1.63 %/%, 124 ps | 1.62 %/%, 133 ps | 1.41 %/%, 100 ps | 1.44 %/%, 106 ps | 1.19 %/%, 79 ps | 1.21 %/%, 89 ps | 0.5 %/%, 35 ps |
| k (stage bench) | 93 | 69 | 100 | 72 | 118 | 81 | 85 |
| CPU | 858 s | 944 s (one job) | 1262 s | 1325 s (one job) | 1139 s | 1404 s | about 900 s |

The range above is the line's, taken at its output. At the slice's sampling clock (after the clock
splitters) it is 1.54 UI at ss and 1.44 UI at ff: the splitters' delay grows with the slower last ramp at
high codes. Between code_1ui and code_1p5ui the sampling clock moves 98 codes per UI at ss and 110 at ff,
against the master's 98 and 104; the line's output moves 103 and 115. The master's line is driven by its
enable gate, the slice's by dqs_rx, and the code sweep resolves one code in about 50.

The first-edge error and the rise-to-fall difference grow with code: at ss the first edge is late by 6 ps
at code 80, 32 ps at code 140 and 52 ps at code 160. The stages were not probed; with the line at 2 UI and
more, a loaded stage ends its swing closer to the next edge, which would set the first edge after idle
(from a full rail) further apart from the later ones.

## Trials not kept

- **The same replica without its MIM** (two plain 2/1 inverters): ss locked at trim 59, four codes from the
  top, and at ss and 0 C the master at trim 63 read 1,190 ps against 1,169 ps at 100 C, so the lock there
  would be nearer the top still (not run). Figures with it, same runs as above: ss range 1.39 UI, step 6.7 ps,
  insertion 763 ps, first-edge error 36.8 ps; tt trim 30, range 1.38 UI, step 7.3 ps, insertion 664 ps,
  first-edge error 35.8 ps, supply 1.45 %/% (106 ps); ff trim 12, range 1.33 UI, step 8.0 ps, insertion
  595 ps, first-edge error 36.1 ps. The MIM buys seven codes of trim at ss for 14 ps of insertion and 15 ps
  of first-edge error there.
- **A long CMOS replica and half the stage current** (2.7 um units; four 2/1 inverters into 2.5 um MIMs,
  365 ps at ff and 684 ps at ss; dly_bias's bias diodes doubled). At ff the master at code 160 swallowed
  pulses from trim 14 down, before it reached 2 UI. In the stage bench at ff the 2.7 um stage fails above
  about 200 ps to mid-rail: its rising ramp (pmos) is then 250 ps to mid-rail and does not reach the rail
  before the next edge. k also grows as the current falls at ff (118 at a quarter UI, 141 at 200 ps), so a
  slower line gains less range than 160 / (160 + k) at a fixed k suggests. A pmos current twice the nmos
  current (bias_n diode doubled only) balanced the ff stage (rise-to-fall 130 to 56 ps at 190 ps a stage),
  but at three times the ss stage lost its falling pulse.
- **3.8 x 3.8 um units** (unit switch W = 2): at ss the stage bench's current search for a quarter UI ran
  past 13 mA of reference without reaching it; the stage is switch-limited there.

## The model

`python3 bench/model_flow.py --corner C` in its own folder (block runs on the schematic, fit, training by
rtl/ on the model, drift run), with rtl/ and model/ including the two-clock read preamble and the
re-centring's re-sweep of a lost edge:

| Figure | ss | tt | ff |
|---|---|---|---|
| model.strobe_margin_ui | 0.224 UI (bit 3, drift step 201: the VDD step at 100 C) | 0.189 UI (bit 1, step 201) | 0.312 UI (bit 1, step 201) |
| wraps in the drift run, margin just after each | 4, 0.41 to 0.43 UI | 5, 0.40 to 0.43 UI | 5, 0.42 to 0.43 UI |
| drift steps with a fail flag | 0 of 208 | 0 of 208 | 0 of 208 |
| fitted lock trim, codes per UI, range | 47, 106, 1.61 UI | 25, 114, 1.52 UI | 8, 122, 1.41 UI |
| fitted master_ps (overhead less replica) | -165 ps | -123 ps | -87 ps |
| trims left out of the trim law | 10 of 24 | 7 of 24 | 0 |
| CPU | 612 s | 587 s | 594 s |

Before this attempt the row read 0.289 UI at tt and 0.070 UI at ss in the CI run of bench model, and had
no figure at ff (training stopped in the delay calibration); that run had the earlier rtl/ and model/.
The row is now met at all three corners in these runs, but tt lost 0.10 UI: its worst bit does not wrap
and takes the VDD step at 100 C (step 201) with the longer line; its cause was not looked into further.
With the earlier rtl/ and model/ (one-clock preamble) and this attempt's line, the same runs gave
0.227 UI at ss (no wrap) and 0.308 UI at ff (two wraps), with no fail flag in 208 steps (755 and 789 s of
CPU); tt was not run that way. So the gain at ss and ff comes from the line. The drift run is one seed
and 208 steps; these are the model's estimates, not error rates.

The fitted lock lies below the transistor lock (47 against 52 at ss, 8 against 10 at ff): the bench times
the master at the slicer clock's mid-rail crossing, and the slicer decides later, so at the lock the bench
reads 1,198 ps (ss) and 1,231 ps (ff) where dly_cal reads 2 UI. The second cut had the same offset (1,212
to 1,236 ps at the lock).

The model bench's trim steps are now 55, 47, 39, 31, 15 and 5 (were 47, 31, 15 and 5). At ss the master at
code 160 loses its pulses from trim 31 down, so only trims 63 and 47 were left for the trim law and the
fit failed. Trim 35 still passes at ss (1,433 ps against 1,250 at the lock, trim 52). dly_cal never goes
there: it steps down from 63 and stops at the lock.

## Open

- The first-edge error (52 ps at ss), the rise-to-fall difference (55 ps at ss) and the supply sensitivity
  (1.62 %/% at ss) remain over their budgets, and the longer line moves 9 ps more (ss) for the same supply
  step. Insertion at ss is 777 ps against 750.
- The delay bench costs 944 s (ss, one job) to 1,404 s (ff, two jobs) of CPU: the three-period slots make
  each master run longer, and ff makes 62 master runs, most of them the trim search's single trims.
- The model's dly_cal reads 100, 106 and 114 codes per UI at ss, tt and ff where the fit's step gives 106,
  114 and 122; a wrap by the measured count lands 5 to 7% of a UI short.
- Not run: the crossed corners on the delay bench (ss at 0 C was run on the master at trim 63 only, with
  the replica before its MIM: 1,190 ps); the lane; the model at tt with the later re-centring logic.
