# Model: the strobe path on read trains and the master at the slicers' decision

The model bench used to time the strobe path on bursts of four edges after idle, at the strongest trim, and
to time the master at its slicer clock's mid-rail. Both left the model away from the chip. In a read train
the delay kept growing for about thirty edges, so training, which centres on whole trains, sees a wider spread
of sampling instants than the model's rise-to-fall difference. And the master's slicers decide some 35 to
55 ps after their clock's mid-rail, so the model's dly_cal locked three to five steps weaker than the
transistor dly_cal (trims 25, 47 and 8 against 28, 52 and 10 at tt, ss and ff). This note describes how
bench/model_flow.py and model/dapod_model.sv now carry both, and what the runs showed.

## Master and lock

At each grid point the master deck of the delay bench (bench/delay_master_tb.sp) runs at code 160, one
trim a run, and dly_cal's own rule finds the lock: the trim whose 2 UI slicer reads high while the next
stronger trim reads low. The search starts from a guess. The master at trim 63 and the short-burst line
give the master's fixed part, and a power law of the trim (near the fits of the second-cut line) with a
50 ps decision guess gives a first trim. Each run's delay refines the law's exponent until a guess
repeats. The runs of the search are also the trim law's points. Where none of them lies three or more
steps from the lock, one more runs six steps weaker, so that the law spans the trims that the drift run
reaches.

The model's master is then placed at the decision. Its fixed part (master_ps) is set so that the model's
master at code 160 reaches 2 UI halfway between the lock and the next stronger trim, on the fitted trim
law. The model therefore locks where the transistor slicer flips, at each grid point. The difference
between that fixed part and the mid-rail one, printed as fit_master_decision_ps, is the slicers' decision
time with the trim law's error at the lock included.

At the corner's own conditions the bench searches the transistor lock again, from the model's lock, and
prints it as transistor_lock_trim beside fit_lock_trim, with lock_step_error the model's lock less the
transistor's. At ss and ff the corner's conditions are a grid point (100 °C and the low supply, 0 °C and
the high supply), and that point's search is the answer, so only tt runs the master again.

## Read trains

bench/strobe_train_tb.sp is the receive strobe path as the lane reads: the bench DRAM's strobe driver
(bench/dram.sp, 34 ohm, 60 ps edges), the two channels of channel/, the pads, the four terminating pull-up
legs at the corner's ZQ code and the three write-only legs off, dqs_rx at the byte's load, dly_bias, the
line, and rx_dq's two clock splitters loaded as in the delay bench. The DRAM plays the lane's two-clock
preamble with its toggle, twenty strobe cycles (forty data edges) and the half-clock postamble, with the
stimulus functions of bench/lane.py. Each train runs at the corner's own conditions, at the trim that the
transistor dly_cal locks to there, at codes 40 and 130. Training put DQ0 at codes 127, 96 and 32 at tt,
ss and ff in the runs below, so at ff the terms are extrapolated a little below the lower train code.

From each train the bench takes the sampling delay of every edge (the rise slicer's clock after a rising
pad crossing, the fall slicer's after a falling one) and fits

delay(k) = settled − lead · exp(−k / edges)

with k counted from the train's first edge (the toggle's rise) and one settled value for each slicer. The
fit leaves out the last data edge, which came 7 to 18 ps after the one before it at every corner with the
earlier dly_bias and 1 to 2 ps with the present one (the strobe then stays low for the postamble). The spread is the span of all the data edges' delays, both
slicers together, and early and late are the furthest any data edge lies before or after its own slicer's
settled delay.

| Model term | From the trains |
|---|---|
| train_rise_lo_ps, train_rise_hi_ps | settled rise less the short-burst law's rise at that code and trim |
| train_duty_lo_ps, train_duty_hi_ps | settled fall less settled rise |
| train_lead_lo_ps, train_lead_hi_ps | lead of the settling law |
| train_early_lo_ps, train_early_hi_ps, train_late_lo_ps, train_late_hi_ps | early and late |
| train_edges | edge count of the settling law, the mean of the two trains |

Each term is linear in code through its values at codes 40 and 130. They are measured at the corner's own
conditions and held over the grid, because a train costs about 190 s of one core and eight trains would
more than double the bench. The short-burst law keeps the dependence on code, trim, temperature and VDD.

The model plays the settling law edge by edge. Each burst's strobe edges carry their number in the train
(a burst that continues the one before counts on from it), and each sampling instant is the settled rise
or fall less the lead at that number. Training on the model therefore sees the early instants of each
train, as it does on the chip. margin_ui takes, for each slicer, the worse of its settled instant less
early and plus late, so the drift run's margin carries the measured spread on both sides, the last edge
included.

## Runs

`signoff sim signoff/dapod.toml model --corner CORNER` (schematic netlists) on a copy of the committed tree,
after dly_bias's output branches grew fourfold so that a train's kick on the bias recovers in two edges.

| Figure | tt | ff | ss |
|---|---|---|---|
| fit_lock_trim, transistor_lock_trim | 29, 29 | 11, 11 | 52, 52 |
| grid locks (0 °C low, 0 °C high, 100 °C low, 100 °C high supply) | 33, 30, 29, 25 | 17, 11, 7, 3 | 54, 47, 52, 45 |
| fit_master_decision_ps over the grid | 37 to 58 ps | 30 to 59 ps | 38 to 57 ps |
| code 40: settled rise, settled fall | 1046.3, 1061.4 ps | 938.0, 963.7 ps | 1201.1, 1197.3 ps |
| code 40: spread, early, late | 24.7, 8.1, 1.4 ps | 39.0, 7.5, 5.9 ps | 8.9, 6.7, 1.0 ps |
| code 130: settled rise, settled fall | 1580.8, 1599.5 ps | 1447.3, 1481.7 ps | 1772.6, 1766.7 ps |
| code 130: spread, early, late | 33.0, 11.8, 2.5 ps | 54.3, 12.8, 7.1 ps | 11.8, 6.9, 0.9 ps |
| settled rise less the short-burst law, codes 40 and 130 | 51.2, 70.1 ps | 9.4, 36.8 ps | 103.8, 130.0 ps |
| settling law's edge count, worst residual | 3.1, 1.4 ps | 2.0, 1.1 ps | 9.6, 1.1 ps |
| strobe_margin_ui (drift run) | 0.205 | 0.329 | 0.158 (missed) |
| margin_dq0_ui (trained at the corner) | 0.435 (DQ0 at code 127) | 0.429 (code 32) | 0.472 (code 96) |

The short-burst law underestimates the settled delay in a train by 9 to 130 ps, most at ss. The channel
and pad slow the strobe's edges into dqs_rx, and the train's own settling adds the rest.

At ss the drift run missed row strobe_margin on this fit: 0.158 UI on DQ5 at step 201, where VDD steps from 1.80 to
1.71 V at 100 °C, before the re-trim that follows it (0.342 UI just before the step, 0.346 after the
re-trim); doc/notes/strobe-margin-ss.md has how it was met. The model's strobe path moves 124 ps there at code 96 and trim 52, from the short-burst fits at
the two supplies, against the 35 ps that the architecture budgets for the step. The train terms take about
7 ps of it (early 6.9 ps, late 0.9 ps at code 130). The model's equations were not changed to recover it.

Before dly_bias grew, the same searches and trains (with the last edge in the fit and no early or late
terms) gave at ss and ff:

| Figure, previous dly_bias | ss | ff |
|---|---|---|
| fit_lock_trim, transistor_lock_trim | 52, 52 | 10, 10 |
| code 130: spread, early, late (refitted from the saved trains) | 16.5, 12.2, 1.4 ps | 103.1, 45.8, 19.2 ps |
| settling law's edge count at code 130 | 10 | 5.3 |

and at tt a run of one train at code 80 (trim 28, 24 cycles) gave 10.5 ps from the first data rise to the
settled rise, against 14.6 ps at code 40 and 32 ps at code 130. The lead is not linear in code there, and
the model overstated it between the two train codes.

## Cost

The model bench at tt took 1309 s of CPU (771 s on two processes), against about 1,500 s before. The strobe
path took 834 s of it: 340 s for the two trains, 171 s for the short bursts at four codes, 294 s for twenty
master runs at the grid points and 29 s for the corner's lock. Before, it took about 880 s, with six
short-burst codes, nine master runs a grid point (the two weakest of which never clocked) and no trains.
