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
