# Lane: read energy per bit

The read run measures what a bit costs while it is read (DR-34) and prints it as `read_energy_pj` beside
`write_energy_pj`, with each part. Every receive block of the slice has its own supply port for it, as
the transmitters had for the write energy, and each part is the energy that its supplies deliver over the
compared bits, divided by their count.

| Part (`read_energy_NAME_pj`) | Supplies | Share of the bit | Window |
|---|---|---|---|
| termination: our 60 ohm against the DRAM's 34 ohm driver | vddq_dq, vdd_dq | whole | the bits at the pad |
| strobe_termination: the same on DQS_t and DQS_c | vddq_dqs, vdd_dqs | one eighth | the bits at the pad |
| pads: the ESD diodes to VDDQ of the four pads | vddq | whole | the bits at the pad |
| dqs_rx | vdd_dqs_rx | one eighth | down the strobe path |
| dly_bias | vdd_bias | one eighth | down the strobe path |
| line: the bit's dly_line and its switched MIM units | vdd_line | whole | down the strobe path |
| receiver: both slicers, the clock splitters and the 2:4:8 tree | vdd_receiver | whole | down the strobe path |
| reference: vref_ladder | vdd_reference, vddq_reference | whole | down the strobe path |

dqs_rx, dly_bias and the strobe serve the byte's eight bits, so each bit is charged an eighth of them, as
the write energy charges an eighth of the strobe. The master (dly_master) is not in the slice. dly_cal
raises master_en only during long calibration and a re-trim, so in a read the master's line rests and
costs only its leakage and its share of dly_bias's current, which the dly_bias part already holds whole.
A re-trim's energy falls between reads and is not a cost of a read bit. dqs_load's seven dummy first stages
stand for the byte's other lines, each of which counts its own line, so they are not in this bit's figure.

The termination is taken over the compared bits as they cross the pad. A bit's events in the strobe path
spread from its crossing at the pad (dqs_rx) to the slicer clock a whole insertion later (about 1.55 ns at
tt, 2.5 UI), so that window is shifted by half the measured insertion: every block of the path then sees
the compared bits' strobe edges within about one. A continuous train draws the same energy on every strobe
edge, so one edge more or less moves a strobe part by under 1%.

## Runs

tt: `python3 bench/lane.py --corner tt --codes FILE --jobs 2` at the codes of the last CI lane at tt (delay
code 125, trim 27). ss and ff: `LANE_JOBS=3 signoff sim signoff/dapod.toml lane --corner C` at the codes
trained on the model there (delay codes 97 and 33, trims 51 and 12). Schematic netlists with estimated
wire loads, one train of 127 compared bits each.

| Part, pJ/bit | tt | ss | ff | Architecture's estimate at tt |
|---|---|---|---|---|
| termination | 4.72 | 4.23 | 5.18 | 4.8 |
| strobe_termination (one eighth) | 1.19 | 1.07 | 1.31 | not in the estimate |
| pads | 0.00 | 0.00 | 0.00 | |
| dqs_rx (one eighth) | 0.38 | 0.33 | 0.47 | about 1 for dqs_rx, slicers and tree |
| dly_bias (one eighth) | 0.67 | 1.07 | 0.56 | 0.7 |
| line | 7.23 | 6.25 | 4.24 | 4 to 5 |
| receiver | 0.80 | 0.73 | 0.88 | (with dqs_rx above) |
| reference | 0.10 | 0.08 | 0.13 | not in the estimate |
| read_energy_pj | 15.10 | 13.76 | 12.75 | about 11 |

At tt the line is half again the estimate: 7.2 pJ/bit at code 125 is what about 4.5 pF charged to 1.8 V
once a strobe cycle would draw, where the review's estimate counted the 126 units alone. How much of it is
the stages' own capacitance and how much crossover current in the starved stages was not measured. The strobe's termination, an eighth of two terminated
pins of which one is always low, adds 1.2 pJ/bit that the estimate left out. The line's part follows
the trained code (125, 97 and 33 at tt, ss and ff).

## On the drawn stage and the present dly_bias

Bench lane in the CI run that the README's CI section names, dly_stage extracted, at the codes trained
on the model there (delay codes 123, 92 and 24, trims 32, 58 and 17):

| Part, pJ/bit | tt | ss | ff |
|---|---|---|---|
| termination | 4.72 | 4.23 | 5.18 |
| strobe_termination (one eighth) | 1.19 | 1.07 | 1.31 |
| dqs_rx (one eighth) | 0.39 | 0.33 | 0.48 |
| dly_bias (one eighth) | 0.94 | 1.51 | 0.82 |
| line | 7.98 | 6.79 | 4.75 |
| receiver | 0.80 | 0.73 | 0.88 |
| reference | 0.10 | 0.08 | 0.13 |
| read_energy_pj | 16.13 | 14.74 | 13.54 |

The line costs 0.5 to 0.75 pJ/bit more than on the schematic with its 5 fF estimate on out, where the
drawn stage has 36 fF of fixed wiring; the locks are stronger too (trims 32, 58 and 17 against 27, 51 and
12), and how the increase divides between the wiring and the starving current was not measured.
dly_bias's share rose with the present cell, which draws 6.1 against 4.9 mA at tt and trim
28 for its loop, regulator and cascode bias.

## Tests

tests/test_measure.py checks `measure.part_energies` on currents with a known integral, over two windows
and with a share of one eighth, and refuses an unknown supply, window or share and a NaN. tests/test_lane.py
checks every part and the total of a hand-built read whose supplies draw known constant currents (a
factor of two in any share or part shows), that the strobe window follows the measured insertion (a
window at the pad, or one shifted by the whole insertion, counts other pulses of the line than the ones
placed half an insertion down), and that a missing or garbled supply current fails.
