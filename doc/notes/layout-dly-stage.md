# The drawn delay stage

dly_stage is the one block of Dapod that is drawn. `layout/dly_stage.py` draws it with KLayout's Python
(klayout.db) into `build/gds/dly_stage.gds`, device for device as cells/dly_stage.sch has it, and
signoff/dly_stage.toml checks it: DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic
and Netgen, and the extracted netlist (capacitance only) in bench `stage`. signoff/dapod.toml gives the
cell its layout key, so every bench there simulates the same extraction. The schematic's wire load on
out (CW1, 5 fF) is gone.

## Floorplan

The twenty 3.3 x 3.3 um MIM units sit in two rows of ten at a 4.78 um pitch, the closest that keeps each
capm 1.34 um from every other unit's bottom plate (Magic's capm.11). Their top plates (out) are joined on
met4 strips along the rows; each bottom plate (u_k) reaches down or up to its own switch pair through one
via2 on a 0.45 um tab of the plate. The switch pairs sit in a row below and a row above the array: MU_k
and MV_k share a vertical sel_k gate like an inverter, MV in an N-well strip with its own tap, MU beside a
substrate tap strip. A met1 bus along each switch row carries out from the MV drains to a met2 spine at
the right, which also joins MPS and MNS and, through one stack, the met4 strips. The sel ports leave the
lower row on met3 at the bottom edge and the upper row on met2 at the top edge.

The starving and switch devices sit below the array: MPB (40 fingers of 10 um, lvt) and MPS (8 of 8 um)
in the N-well that the lower MV strip shares, MNS (4 of 6 um, lvt) and MNB (20 of 8 um) beside a
substrate tap along the bottom. Every source and drain strip is 0.29 um long, as the schematic's junction
areas assume, with li and met1 over its whole length. bias_p and bias_n leave at the left edge; in and out
are labelled where the switch gates and drains meet, so no wire of the cell lengthens the line's
stage-to-stage nodes.

| Figure | Value | Run |
|---|---|---|
| Cell | 51.2 x 40.2 um, 2,060 um^2 (dly_stage.area_um2) | `signoff run signoff/dly_stage.toml` |
| DRC | no violation in the KLayout deck (FEOL, BEOL, off-grid) nor in Magic's drc(full) | same |
| LVS | 64 devices and 26 ports match | same |
| Wiring capacitance, whole cell (dly_stage.wiring_fF) | 336.8 fF | same |

## Estimated wire loads against the extraction

From build/extracted/dly_stage.spice (`signoff extract signoff/dly_stage.toml`). The schematic had no
load on u_k beyond MU's and MV's junctions.

| Node | Estimate in the schematic | Extracted wiring |
|---|---|---|
| out, to fixed nets (sp 11.2, VSS 10.3, VDD 6.3, sn 4.2, sel 2.8, in 1.5 fF) | CW1 5 fF | 36.4 fF |
| out, to the units' bottom plates (in parallel with the MIM) | none | 27.9 fF in all, 1.4 fF a unit |
| u_k, to nets other than out (0.96 fF of it to VSS, mostly the plate's edge) | none | 1.53 to 1.64 fF a unit |
| in, inside the cell (1.5 fF of it to out) | none | 4.6 fF |
| between stages, outside the cell (dly_line's Cwire, the stage bench's Cwire_in/out/next) | 3 fF | not drawn; the estimate stays |

By Magic's coefficients, MPS's interleaved strips (met1 side walls 0.18 um apart and li 0.27 um apart,
8 um long) account for about 10 fF of out's 11.2 fF to sp, and a plate's edge for about 0.8 fF of u_k's
wiring. With the MV drains cut from the two switch-row buses (scratch layout), each bus held about 6 fF.
In a stage bench of the schematic less CW1 with each group of extracted capacitors removed in turn
(scratch decks, ss, trim 0, stage at code 0), the stage's delay is 110 ps with no wiring and 140 ps with
all of it: out's wiring is worth 21 ps, the units' u_k wiring 11 ps and in's 4 ps.

## Attempts at a smaller fixed load

The extra fixed load raises k, the line's fixed load in units, so it narrows the range and lengthens the
insertion. Bench `stage` at ss and trim 0 puts k at 71.0 on the extraction against 55.1 on the schematic
less CW1 (doc/notes/layout-stage-bench.md).

1. Met4 per unit with a 0.5 um bar along each row, in place of strips over the whole row: out's wiring
   to VSS 10.16 fF against 10.28 fF and the stage at code 0 the same within 0.2 ps (scratch layout,
   extraction and four-slot stage deck at ss). Not kept.
2. The switch-row buses replaced by a stack from each MV to a met4 finger: estimated from Magic's
   coefficients at about 0.55 fF a column (met4 finger, met3 island, pads), 11 fF for twenty columns
   against the buses' 12 fF. Not drawn.
3. MPS's and MNS's strips on li alone, without met1: would take out part of out's coupling to sp and
   sn, but a 0.17 um li strip 8 um long is about 600 ohm end to end (12.8 ohm a square) in series with
   the switch, which a capacitance-only extraction does not show. Not drawn.

What is left is the cell's own: interleaved fingers, a bus of the array's width and the plates' edges.
A smaller fixed load needs another floorplan (one switch row between the two unit rows, with the sel
lines through the gaps between plates) or a different stage.

## The line on the extraction

Bench `delay` at ss on the extracted stage: `python3 bench/delay.py --jobs 1` with the corner header and
the cells' netlist that `signoff sim signoff/dapod.toml delay --corner ss` had written (that run was
stopped once they were written, to keep to one process; its netlist holds dly_stage as Magic extracted
it). The schematic's figures are from the last CI run (README, Blocks).

| Figure at ss | Schematic with CW1 | Extracted stage |
|---|---|---|
| Trim found by dly_cal, codes at 1 and 1.5 UI, codes per UI | 51; 60, 109; 98 | 58; 52, 104; 104 |
| Largest delay step (row delay_step: 25 ps) | 7.2 ps | 6.6 ps |
| Range, codes 0 to 160 | 1.46 UI | 1.36 UI |
| Insertion, dqs_rx and line at code 0 (budget 750 ps) | 768 ps | 837 ps |
| First edge after idle against the settled train, worst code | 44.3 ps | 36.3 ps |
| Strobe path, all supplies 5% down, worst used code | 1.42 %/%, 115 ps | 1.48 %/%, 126 ps |
| Bench CPU | 1,407 s (three processes) | 2,585 s (one process, 34 minutes) |

The master holds the line at one clock period, so the larger fixed load shows as a longer insertion, a
narrower range and a stronger lock (seven trims fewer to spare at ss) rather than as a longer step. By
range = 2 x 160 / (160 + k), k at ss went from about 59 to about 76. At ff, where row delay_range is held,
the same 28% on k would leave an estimated 1.25 UI against the architecture's 1.3 UI for the wrap (the
specification's 1 UI still holds); bench `delay` was not run at ff or tt on the extraction.

## Cost of the extraction in simulation

Magic extracts each finger as a device, so the stage has 132 devices and 260 wiring capacitors against
64 devices in the schematic, where MPB, MPS, MNS and MNB are one device each with nf. Bench `stage` took
157 CPU s on the extraction against 62 s on the schematic with the same deck (10 ps time-step limit); at
20 ps and with KLU 85 s against 40 s. Bench `delay` at ss took 2,585 CPU s against 1,407 s in the last
CI run. Every bench of signoff/dapod.toml that holds dly_stage (delay, model, lane) now simulates the
extraction, so each costs more.

The fingers, not the capacitors, set the cost: the extracted netlist with each of MPB's, MPS's, MNS's and
MNB's fingers merged into one device with nf (a scratch script, junction areas summed) ran four slots of
the stage deck in 5.5 CPU s against 12.1 s for the extraction and 5.2 s for the schematic, with delays
within 6 ps of the extraction's and steps within 0.4 ps. signoff takes a project's own extraction with
`extracted = "path"` where it matches the schematic and holds at least half of Magic's capacitance; that
is not done here.

## Plots

`make layout` redraws doc/plots/dly_stage_layout.png (tools/plot_layout.py under `klayout -zz`) and, after
the lane at ss on the extraction (`signoff sim signoff/dapod.toml lane --corner ss`), draws the read eye
from that run's folder into doc/plots/read_eye_ss_extracted.png (tools/plot_read_eye.py). The delay
against code comes from bench delay's tables: `python3 tools/plot_delay_codes.py OUT.png FOLDER...` with
one run folder a corner, for example build/signoff/dapod/spec/delay/tt, ss and ff after a `signoff run`.
Each title names its run folder and says whether that run's netlist held the extracted dly_stage or its
schematic, which the scripts read from the run's own netlist.

## Failures met

- LVS first found two nets of one gate each: the met1 that takes bias_p and bias_n to the left edge
  ended at the first strip's centre, 0.175 um short of the gate bar's met1. It now runs to the second
  strip.
- The planted fault `layout_upper_plates_unmirrored` (tests/faults/) draws the upper row's via2 without
  the row's mirror; LVS finds ten units whose plates are on nets of their own (`signoff run
  signoff/dly_stage.toml`, faults 1 of 1 caught).
