# Behavioural model: equations, fit and drift run

The model (model/dapod_model.sv) stands in for the byte's analog side and the DRAM behind it, so that the
logic in rtl/ can train on it and hold its codes through temperature and supply drift. It has eight DQ, each
with its own strobe delay line, the master line with its two slicers, the ZQ comparator and the reference
ladder. Every analog quantity is an equation with coefficients fitted by the model bench
(bench/model_flow.py) to block runs at the same process corner, and nothing in it is a lookup of logic
outcomes.

## Equations

Temperature T, core supply VDD and I/O supply VDDQ are the model's conditions. The bench runs the blocks at
0 and 100 °C and at the low limit and the nominal supply (1.71 and 1.8 V, 1.14 and 1.2 V; the corner's own
supply instead of the nominal where it is higher). Each coefficient below is held at those four points and
interpolated bilinearly: the strobe path in T and VDD, the legs in T and VDDQ. Asking for conditions
outside the grid is fatal.

| Quantity | Equation | Coefficients, from |
|---|---|---|
| Line delay | D_line(code, trim) = (a + b·code + q·code²) · ((1 + 63/τ)/(1 + trim/τ))^α | a, b, q: the delay bench's deck at codes 0, 32, 64, 96, 128 and 159 at trim 63; τ, α: the master deck at code 160 at trims 47, 31 and 15 (a trim whose master edge falls outside the deck's window is left out) |
| Strobe to rise slicer | D = D_rx + D_line(dly_code, trim) | D_rx: pad crossing to the slicer clock at code 0 less the line (dqs_rx at its byte load and the clock splitter); the line then carries the splitter's growth as its edges slow |
| Fall slicer | D + duty | duty: the slicer clock's fall less its rise |
| Master | D_m = m + D_line(master_code, trim); hit_2ui = 1 while D_m mod 2 UI is in (0, 1 UI); hit_90 the same for D_m − 0.5 UI | m: the delay bench's master deck (dly_master) at codes 0, 80 and 160, trim 63, less the line |
| Leg conductance | 1/R = g0 + g1·code + gh·half, pull-up and pull-down | DC runs of pod_leg at every code, half finger off and on, at VDDQ/2 |
| ZQ comparator | V(ZQ) = VDDQ·240/(240 + R_pu) > VDDQ/2 (open resistor: V = VDDQ); pull-down sense: VDDQ·R_pd/(R_pu + R_pd) > VDDQ/2 | legs |
| Read levels | high VDDQ; low v = VDDQ·34/(34 + R_pu(v)/4), with 1/R_pu(v) = (1/R_pu)·(1 + k·(v − VDDQ/2)/VDDQ), solved by fixed-point steps | k: the terminating leg's DC current at 0.36·VDDQ against VDDQ/2, every code; the bench DRAM's 34 ohm |
| Reference | VREF = VDDQ·(f0 + f1·min(code, 73)) | the reference bench's DC deck at the corner's VDDQ |
| Channel | v(t) = V_low + (VDDQ − V_low)·(1 − Σ over zero bits of h(t − t_n)), t_n the bit's strobe crossing at the pad plus the DQ's skew | h: least-squares pulse response of a 127-bit PRBS7 read through the channel, pad and four terminating legs, 5 ps grid, 10 UI, in units of the settled swing that the legs give (it sums to a little under one, the rest being the slow tail past 10 UI); time zero at the pad's mid-swing crossing |
| Receive divider | each DQ counts the falling edges of its delayed strobe that pass the gate, and rx_clk rises after the 1st, 5th, 9th ... (the preamble toggle's fall ends the first group); the count is preset while the gate is shut and once the delayed strobe has been low for longer than quiet_ps, which also takes rx_clk low | quiet_ps: the receive tree's quiet time, 3,870 ps (strobe_quiet's T_q at tt on the tree bench; 3,195 and 3,480 ps at ss and ff) unless the parameter file gives it; refused outside 1 to 14 UI |
| Slicer | a sample decides by the sign of v + n − (VREF + offset), n seeded Gaussian noise of 1 mV rms; clock-to-Q from the slicer bench at 20 mV | offsets: the slicer bench's systematic offset at 70% of VDDQ plus the architecture's 20 mV (3σ) mismatch budget in a fixed pattern over the byte (no mismatch samples are run here); the noise an estimate |

The waveform is written as the high level less the pulse of every zero, since a DQ idles high and PRBS7's
longest run of zeros (six bits) ends well inside the pulse's ten UI. The eye the logic sees therefore comes
from the same pulse response as the eye the margin is measured on.

## Margin and eye

The strobe-to-edge margin of a bit is the distance from its sampling instant to the nearer edge of the eye
at its threshold (VREF plus its offset), in UI, for both slicers, whichever is smaller. The eye edges at a
threshold are where the worst one (zeros wherever a neighbour's pulse is positive) falls below the threshold
plus 20 mV, or the worst zero (zeros wherever a neighbour's pulse is negative) rises above it less 20 mV. This is the margin row's
figure (model.strobe_margin_ui), the worst bit over the drift run.

For the comparison with the transistor lane the same is measured as the lane measures its waveform: the
model's waveform for the lane's 127 PRBS7 bits is drawn from the equations above and handed to
tools/measure.py (eye_height over 0.55 UI, eye_width at the reference), with no offset and no overdrive on
either side. bench/model_flow.py has `read_figures` for the model and `sampling_margin` for any waveform.
The two margin definitions agree within 0.02 UI on the example parameters (tests/test_model_sv.py).

## Drift run

model/drift_bench.sv holds dapod_top and the model through model/dapod_harness.sv, which the logic bench
shares. After training at 0 °C and the nominal supplies, the
temperature steps by 0.5 °C before each maintenance request (a short ZQ, one re-trim step and a re-centring)
up to 100 °C, then VDD steps to its low limit with four maintenances, then VDDQ the same. Every bit's margin
is taken just before each maintenance, when the conditions have moved and the codes have not, and just after.
A maintenance that ends with train_fail set is counted, and the run goes on with the codes the logic kept,
so the margin shows what the failure costs. A wrap is a code change of more than half the codes per UI. A
PRBS7 traffic check follows the training and ends the run. A second, shorter run trains at the corner's own temperature and supplies: its codes are the
ones the transistor lane uses.

## Parameters that are not fitted

The slicer's mismatch offsets and noise, the DRAM's 34 ohm and its read latency (2 clk cycles and 300 ps) and the
20 mV overdrive are set, not measured. A bit error rate from the model is an estimate that rests on the
1 mV of noise and on no jitter at all. tests/cases/model_params_example.txt is a
hand-made file for tests and the logic bench, not a fit of any corner.
