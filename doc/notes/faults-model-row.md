# Planted fault for the model's rows: dqs_rx's clock driver

## What the model bench sees

Bench `model` (`bench/lane.py --model`) fits the model to block runs and trains the byte on it. The
strobe path enters only through the delay bench's deck at the strongest trim and six codes: the strobe
into dqs_rx at its byte load, dly_bias, the dly_line, and one clk_split on the line's output, whose clk
output is timed at both edges. The fit takes the path's delay from clk's rising edge and the fall
slicer's offset from it (duty_ps) from clk's falling edge. The master is the delay bench's master deck:
dly_master has its own enable gate, clock buffer, replicas and two slicers, with no dqs_rx and no
clk_split. The slicer enters through the slicer bench at 70% of VDDQ (clock to q and the systematic
offset), the legs through DC runs, the channel through one read run with pod_driver and pad_esd.

So the bench sees a slip in dqs_rx, dly_stage, dly_bias or in clk_split's clk branch. It does not see
rx_dq (the level that clocks the fall slicer from clk_split's clkb) or clk_split's clkb branch: a fall
slicer clocked from the wrong output or the wrong stage of clk_split moves no figure of the model bench,
only the transistor lane's. A slow clk fall inside clk_split would move duty_ps while the real fall
slicer, on clkb, would not move. Neither was planted here. A slicer input device at the wrong width moves
the systematic offset, which is the same on every bit and which the reference search trains out; it was
not run.

## The fault

tests/faults/dqs_rx_driver_width.patch draws the pull-down of dqs_rx's clock driver (MK6) at W=20, the
width of the NAND devices before it, instead of W=60. The driver carries the eight first stages of the
byte's lines and the trunk, about 1.2 pF, so the received strobe's falling edge comes late against its
rising edge. Both slicers of the slice see it: the rise slicer's clock follows the strobe's rising edge
and the fall slicer's its falling edge, so the fall slicer samples later by the added delay, and the
trained point sits in the middle of the narrower common window. The master has no dqs_rx, so the
transistor master's calibration is untouched and every run below still prints its figure. It is a
plausible slip: a driver copied from the stage before it and not resized, with nothing in the
connectivity to show it.

It is entered in signoff/dapod.toml with `build = "make netlists"` and `fails = "spec:strobe_margin"`.

## Runs

Strobe path alone, with the delay bench's deck as the model bench runs it (a scratch script calling
bench/model_flow.py's `delay_point`, trim 63, codes 0, 80 and 159, each corner's own temperature and
supplies, schematic netlists). Fall minus rise at the slicer clock (duty) and at dqs_rx's output:

| Corner | Duty, clean | Duty, fault | dqs_rx fall minus rise, clean | dqs_rx, fault |
|---|---|---|---|---|
| tt | 30.8 to 35.8 ps | 121.1 to 138.5 ps | 25.9 ps | 88.1 ps |
| ss | 28.6 to 42.1 ps | 139.7 to 325.1 ps | 23.6 ps | 100.9 ps |
| ff | 35.1 to 43.9 ps | 122.8 to 125.0 ps | 34.9 ps | 99.0 ps |

At ss, code 159, the line's output rising edge (the burst's third edge) came 173 ps earlier with the
fault than without it (1,407 against 1,579 ps), where the strobe's low half is shorter by the added fall
delay; the top of the line there already swings short (signoff/pending, delay_line_swing). The same deck
with MK6 at W=30 gave 78 to 86 ps of duty at tt.

Model bench on a copy of the committed tree with the patch applied and `make netlists` run:
`signoff sim signoff/dapod.toml model --corner C --samples 0 -j 1`, one corner at a time, schematic
netlists, model fitted to them (figures are the model's):

| Figure | tt | ss | ff | tt, clean |
|---|---|---|---|---|
| model.strobe_margin_ui (row: at least 0.17 UI) | 0.100 UI | 0.111 UI | 0.207 UI | 0.189 UI |
| where | bit 1, drift step 201 | bit 1, step 201 | bit 0, step 201 | bit 1, step 201 |
| margin just after training in the drift run | 0.353 UI | 0.344 UI | 0.342 UI | 0.418 UI |
| fit_duty_ps | 127.6 ps | 188.6 ps | 123.6 ps | 32.5 ps |
| fitted lock trim, codes per UI, range | 25, 111.8, 1.51 UI | 39, 82.0, 1.50 UI | 8, 123.3, 1.40 UI | 25, 113.6, 1.52 UI |
| fit_line_residual_ps | 7.1 ps | 30.4 ps | 3.8 ps | 6.0 ps |
| wraps, drift steps with a fail flag | 4, 0 of 208 | 2, 0 of 208 | 5, 0 of 208 | 5, 0 of 208 |
| CPU, wall | 918 s, 639 s | 880 s, 621 s | 1,049 s, 730 s | 1,252 s, 874 s |

The last column is the same command on a copy of the committed tree without the patch. At ss and ff
the row reads 0.224 and 0.312 UI without the fault, with lock trims 47 and 8 (Strobe line: the master's
sampled-clock replica and larger units, The model); those runs were not repeated here. The row gets a
figure at every corner and misses at tt and ss. At tt and ff the model locks at the clean trims. At ss
it locks at 39 instead of 47, and the line's fit leaves 30 ps of residual; the fit includes code 159,
whose edge came early in the run above. The clean run's residual at ss is not in these runs, so that
cause of the weaker lock is not confirmed.

## On the drawn stage and the present dly_bias

The CI run of the tree that brought the drawn stage and the present dly_bias reported the fault not
caught: no item of strobe_margin went from pass to fail. One `signoff run signoff/dapod.toml --only
faults` on the same tree gave the fault's figures (model, fitted to the schematic blocks and the
extracted stage); the figures without it are bench model's in the CI run that the README's CI section
names, which gave the fault's figures again unchanged:

| Figure | tt | ss | ff |
|---|---|---|---|
| strobe_margin with the fault (row: at least 0.17 UI) | 0.188 UI (bit 1, step 201) | 0.183 UI (bit 0, step 201) | 0.257 UI (bit 1, step 96) |
| strobe_margin without it | 0.297 UI (bit 1, step 201) | 0.244 UI (bit 5, step 201) | 0.345 UI (bit 1, step 118) |

The fault still costs about a tenth of a UI at tt, as before (0.241 to 0.154 UI), but the margin
without it has grown: dly_bias's current now moves at most 0.13 %/% with VDD against 0.38 to 0.78 %/%,
so the drift run's 5% core step at 100 °C, where the worst margin falls, takes less. The fault stays
in the configuration as it is and is listed in signoff/pending as not caught.
