# Faults that leave a row with no figure

Two planted circuit faults were entered as [[fault]] entries of signoff/dapod.toml and both were
reported as not caught by `signoff run` in `.ci/run` (faults 2 of 4), which failed CI. They were taken
out of the configuration again and stay in tests/faults/, listed in signoff/pending.

| Fault | What the fault run gave | Why signoff did not count it |
|---|---|---|
| zq_divider_ratio (zq_cal's VDDQ/2 divider off ratio) | ron_pu 42.5 and 42.6 ohm at tt and ss (limits 30.6 to 37.4); at ff the pull-up search pinned, zq_fsm set fail and bench zq exited with 1 | one of the row's three runs gave no value, so the row was an error, and no item went from pass to fail |
| delay_unit_capacitor (dly_stage's units drawn at half their area) | strobe margins 0.189, 0.224 and 0.312 UI at tt, ss and ff, the same as without the fault | the fault copy simulated the cell netlists already in build/cells; nothing rebuilt them from the patched schematic |

Causes and fixes:

- A fault run is judged like a clean run: a bench that stops (a pinned calibration, a failed delay
  calibration) is an error of the row, not a catch. A fault must move a figure out of its limits at
  some corner while every run still prints one.
- The cells' netlists are built by `make netlists` from cells/*.sch. A fault that patches a schematic
  needs `build = "make netlists"` in its entry so the copy simulates the patched cell.
- With the netlists rebuilt by hand (`python3 bench/model_flow.py` at tt and ff on a patched copy), the
  unit capacitor fault left 0.247 UI at tt, above the 0.17 UI row, and stopped the delay calibration at
  ff, so as drawn it would still not be caught. A fault for the model's rows needs a slip that keeps the
  calibration working and moves the margin or the model's agreement out of its limits.

## Since then

| Fault | Now |
|---|---|
| zq_divider_ratio | entered again: bench zq measures the driver at the codes that zq_fsm ends with, a pinned search included, and prints cal_failed beside the figures; ron_pu reads 42.58, 42.54 and 25.86 ohm at tt, ss and ff (Planted fault: zq_cal's divider off ratio) |
| delay_unit_capacitor | stays out of the configuration, for the reasons below |
| dqs_rx_driver_width | entered for row strobe_margin: 0.100, 0.111 and 0.207 UI at tt, ss and ff (Planted fault for the model's rows: dqs_rx's clock driver) |

The unit capacitor fault is one that the delay calibration absorbs by design. The byte's master is a
dly_line of the same dly_stage cells, and dly_cal trims the starving current until the master at code
160 spans one clock period. With units of half the capacitance each code adds about half the delay, and
the trim weakens the current until code 160 spans 2 UI again; only the line's fixed load, worth more
units now, takes range away. Where the trim has room the codes per UI follow and training finds the eye
as before, so the row's figure does not fall (0.247 UI at tt in the run above). Where it has none the
calibration fails and there is no figure. Neither is a passing row turned into a failing one.

The ff run on a copy of the committed tree with the patch applied and `make netlists` run (`signoff sim
signoff/dapod.toml model --corner ff --samples 0 -j 1`, schematic, model fitted to it) shows the second
case again: the model's master does not reach 2 UI even at the weakest trim (fitted lock trim 0, 193
codes per UI, range 0.84 UI), the sequencer stops in its delay calibration phase with cal_fail set, and
the bench exits with 1, so row strobe_margin has no value at ff (1,070 CPU s, 742 s wall). The patch
stays in tests/faults/, not entered; the planted fault for the model's rows is the dqs_rx clock driver.

## Faults check on a loaded machine

One `signoff run signoff/dapod.toml --only faults` with the four entries above ran on the 8-core
machine while other simulations kept it at a load of 10 to 15. The check runs a clean pass of every
spec row (the lane at three corners included) beside one run per fault, each with two jobs, and each
bench's `minutes` is a wall-clock time-out. Every fault's run ended with an error, not a catch:

| Fault | Its run | Figures it printed |
|---|---|---|
| driver_leg_multiplier | bench zq at tt not finished after 5 minutes (584 s) | ron_pu 40.12 and 40.15 ohm at ss and ff |
| logic_swap_for_slip | bench logic not finished after 15 minutes (900 s) | none |
| zq_divider_ratio | bench zq at tt and ss not finished after 5 minutes (459 s); at tt and ss the calibration had ended with the codes of the runs above (3, 29 and 16, 55) | ron_pu 25.86 ohm at ff |
| dqs_rx_driver_width | bench model at tt and ss not finished after 20 minutes (2,390 s) | strobe_margin 0.207 UI at ff (1,129 CPU s, 1,188 s wall) |

The clean pass was still in the lane's transistor runs at tt and ss after 40 minutes and was stopped
there, so the check's own verdict (faults 0 of 4, each an error from the stopped clean pass) says
nothing more. The same benches alone, one or two at a time, printed their figures well within these
time-outs (the tables above), so this check needs a machine without other work or longer time-outs.

## The unit capacitor patch removed

Every bench now simulates dly_stage's extraction, so a patch of the stage's schematic changes no
simulated circuit; it would only make LVS fail on the drawn cell, which is not the slip it stood for.
The patch is removed. The drawn cell's own planted fault is layout_upper_plates_unmirrored in
signoff/dly_stage.toml, caught by LVS.
