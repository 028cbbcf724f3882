# Slicer offset in the model

The model gives each DQ's slicers one threshold offset. It used to be the slicer bench's offset of the
nominal slicer (one ramp run at 70% of VDDQ) plus the architecture's 3σ budget of 20 mV in a fixed
pattern over the eight DQ. The slicer bench measures more than that budget (3σ of 23.0 mV at 60% and
25.0 mV at 80% of VDDQ, tt, seeds 1 to 20 as sign-off draws them, and 25.0 and 30.8 mV on the draw
described below), so the model assumed a better slicer than the one drawn (DR-30). The model bench now measures the offset at the mismatch seeds that sign-off draws (1 to 20)
and sets the pattern to the measured 3σ:

offset of DQ k = mean + 3σ × pattern[k], pattern = (1, −1, 0.5, −0.5, 0.75, −0.75, 0.25, −0.25)

The mean and the standard deviation (n − 1, as sign-off takes it for a row with statistic "3sigma")
are over the twenty seeds. The run is `bench/slicer.py --offset --samples 20`, the slicer bench's own
measurement, so the model's figure is the slicer bench's figure at the same common mode.

## Common mode

Training centres the reference in the read eye, which sits in the middle of the read swing. The model
bench therefore runs the offset samples at (VDDQ + low level) / 2, with the low level from the leg
fit at the termination code of the channel run, after the leg runs and beside the channel run. In
the lane run at tt (the note on the lane's two slicers) it was 67.8% of VDDQ, and training on the model then set the reference to
69.7% (code 38). The bench prints the common mode (`fit_slicer_offset_incm_pct`) and the trained
reference (`reference_pct`) side by side.

## Offset by binary search

Twenty ramp runs would cost twenty times the 104 to 112 CPU s that one ramp run took on this machine
(167 s in the last CI run), so the samples use a binary search instead:
bench/slicer_search_tb.sp. It holds the ramp deck's circuit (clock splitter, both slicers, deserialiser
loads, DQ through 34 ohm and 200 fF, VREF through 1 kohm and 1 pF) with the instances in the same order,
so a seed draws the same mismatch in both decks. The DQ source sits on a 1 pF integrator that starts at
VREF. After each decision of the rise slicer, once q has been read, a current pulse steps it by
span/2^(k+1), down after a high decision and up after a low one. Eight decisions from ±64 mV leave a
bracket of 0.5 mV.

bench/slicer.py reads inp − inn at each clock edge and q three quarters of a period later, as the ramp
measurement does. The offset is the middle between the highest input decided low and the lowest
decided high. Near its trip the slicer's decision depends a little on the decision before (the
ramp's hysteresis of −0.6 to +1.4 mV), so a low decision up to 2 mV above a high one is taken as the
bracket (seed 4 at 80% of VDDQ decided low at −0.49 mV and high at −0.94 mV). Decisions all of one
sign, fewer than eight decisions, a q near mid-rail, and a bracket or overlap wider than 2 mV are errors.
A search tests each input once, so a wrong decision far from the trip would lead it away without a
trace. The resolution rows (20 mV of either sign at 60, 70 and 80% of VDDQ, twenty mismatch samples)
hold the decisions at that distance.

The search steps at most 25 ps. In scratch runs of the search on seed 3 at 70% of VDDQ the offset was −8.47 mV with a 2 ps cap,
−8.61 mV at 10 ps, −8.57 mV at 25 ps and 50 ps, and −8.97 mV (±1 mV) from the ramp. One search run takes
11.4 ns of simulation.

## Search against ramp

The kit draws its mismatch while ngspice reads the netlist, and the draws depend on ngspice's
compatibility mode: seed 3 gives −8.8 mV by search without a mode set and +5.3 mV with
`ngbehavior=hsa`, the mode that sign-off sets for its runs. The slicer bench's earlier offset figures
came from runs without a mode set, so they were another draw of twenty samples than the ones sign-off
takes for row slicer_mismatch. bench/slicer.py now writes sign-off's start-up settings into each run
folder, so a seed draws the same sample standalone, under sign-off and in the model bench.

Twenty seeds at tt (schematic); the ramp figures without a mode set are the slicer bench's offset note's,
the others from `python3 bench/slicer.py --offset --samples 20 --corner tt --incm X`:

| Mode | Common mode | Method | Mean | σ | 3σ | Range | CPU |
|---|---|---|---|---|---|---|---|
| none set | 60% of VDDQ | ramp | −2.9 mV | 8.3 mV | 25.0 mV | −13.5 to +10.6 mV | 20 runs |
| none set | 60% of VDDQ | search | −2.9 mV | 8.2 mV | 24.5 mV | −14.3 to +9.8 mV | 92 s |
| none set | 70% of VDDQ | search | −3.4 mV | 9.0 mV | 27.1 mV | −15.3 to +11.7 mV | 90 s |
| none set | 80% of VDDQ | ramp | −3.3 mV | 10.3 mV | 30.8 mV | −17.3 to +15.7 mV | 20 runs |
| none set | 80% of VDDQ | search | −3.4 mV | 10.5 mV | 31.5 mV | −17.6 to +15.3 mV | 96 s |
| sign-off's | 60% of VDDQ | search | +0.5 mV | 7.7 mV | 23.0 mV | −11.6 to +15.3 mV | 69 s |
| sign-off's | 67.8% of VDDQ | search, in the model bench under sign-off | +0.3 mV | 7.7 mV | 23.1 mV | −11.1 to +14.9 mV | 92 s |
| sign-off's | 80% of VDDQ | search | −0.4 mV | 8.3 mV | 25.0 mV | −13.1 to +16.4 mV | 81 s |

In one mode the two methods agree within the ramp's 1 mV resolution, in the statistics and on single
seeds (seed 3 at 70% of VDDQ: ramp +6.1 mV, search +5.3 mV in sign-off's mode). The search's brackets
were 0.44 to 0.59 mV wide, with one of 1.22 mV and the one overlap above. The two draws of twenty
samples differ by up to a fifth in 3σ (30.8 against 25.0 mV at 80% of VDDQ), which is about what the
spread of a 3σ taken from twenty samples allows, so twenty seeds fix the model's figure to the samples
that sign-off holds the slicer to, not the slicer's σ to better than that. Twenty seeds cost less CPU
than the single ramp run they replace in the model bench.

## Effect on the margin

The drift run on the parameter file that the model run inside the tt lane fitted (offset mean +0.3 mV,
3σ 23.1 mV), and on the same file with the old offsets (−0.9 mV systematic plus the 20 mV budget in
the pattern), each by `run(setup, given=FILE)` of bench/model_flow.py at tt:

| Offsets | Worst strobe-to-edge margin | Where | Margin after training |
|---|---|---|---|
| measured, 3σ 23.1 mV | 0.212 UI | DQ1, step 201, 100 °C, VDD 1.71 V | 0.405 UI |
| budget, 20 mV | 0.220 UI | DQ1, step 201, 100 °C, VDD 1.71 V | 0.402 UI |

DQ1 carries −3σ in the pattern. A whole model bench at tt afterwards (`signoff sim signoff/dapod.toml
model --corner tt`, with the strobe path fitted on read trains) drew the same twenty offsets
(3σ 23.1 mV at 67.8% of VDDQ, 73.5 CPU s of the bench's 1,282 s) and gave 0.205 UI on DQ1 at the same
step. Row strobe_margin holds at tt with the measured offset; ss and ff were not run with it.

## Figures

The model bench prints the mean and 3σ (`fit_slicer_offset_mean_mv`, `fit_slicer_offset_3sigma_mv`),
the common mode, the seeds (`fit_slicer_offset_seed_first`, `_last`, `_samples`) and each seed's
offset (`fit_slicer_offset_seedN_mv`). The parameter file's offsets are these, not the budget.
