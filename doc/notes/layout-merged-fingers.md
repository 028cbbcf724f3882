# The extraction that the slice's benches simulate

Magic extracts each finger of a multi-finger device as a device of its own, so the extracted dly_stage
has 132 devices where its schematic has 64 (MPB's 40 fingers, MNB's 20, MPS's 8, MNS's 4). ngspice then
evaluates every finger, and the delay bench at ss took 2,585 CPU s on the extraction against 1,407 s on
the schematic (doc/notes/layout-dly-stage.md).

signoff/dly_stage.toml signs the drawn stage off on Magic's own netlist. The benches of
signoff/dapod.toml take the same netlist with its parallel fingers merged: `make` runs
`signoff extract signoff/dly_stage.toml dly_stage` and then tools/merge_fingers.py, which joins devices
of one model, gate length and finger width on the same gate, body and pair of source and drain nets into
one device with nf set to their count, their widths, junction areas and perimeters summed (each finger's
drain side added to the merged device's drain). Every capacitor of the extraction is kept, and signoff
matches the merged netlist against the schematic (key extracted of the dly_stage entry in
signoff/dapod.toml).

| Bench `stage` at ss, trim 0 (bench/stage.py --step) | Magic's netlist | Fingers merged |
|---|---|---|
| Devices in the stage | 132 | 64 |
| step_ps (row stage_step, 25 ps) | 18.66 | 18.52 |
| delay_zero_ps, delay_top_ps | 140.1, 430.8 | 138.4, 427.9 |
| k_units | 71.03 | 70.5 |
| CPU | 106 s | 46 s |

Both runs used the header and the dly_bias netlist of the same `signoff run signoff/dly_stage.toml`;
the merged one ran beside other work on the machine. The merged stage is 1.2% faster at code 0 and the
step moves by 0.14 ps.
