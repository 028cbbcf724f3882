# Logic: re-centring lost an edge that jumped past its probe span

A re-centring probes eight codes either side of each stored eye edge that lies on the line and follows the
edges it sees. The model's drift run (note "Model drift run: the supply step and the line's range") showed
two ways for it to go wrong after the 5% VDD step, which moves every sample by 0.08 to 0.11 UI, about 13
codes, and after the re-trim steps that follow it.

## Causes

- Lost edge. An edge that moved more than eight codes leaves every probe on its side passing, or every one
  failing. The track then moved the edge by nine codes, the end of its span, and kept the result as if it
  had seen the edge. A bit centred from its fail window has only one edge on the line, so each later jump
  left it further behind: at ss its code walked eight codes a maintenance away from the eye while the trim
  stepped, and its margin fell below zero.
- Wrap with no room. With the fitted line at tt, 174 codes per UI against 160 codes of line, a centre
  within 0.1 UI of code 0 cannot move a UI up and stay on the line. The track reported no window, and the
  maintenance ended with train_fail in phase 10.

## Fix

- read_centre flags an edge as lost when no probe of its span failed or the probe nearest the eye's middle
  failed. A re-centring with a lost edge, or with no window, goes on to the centring sweep on PRBS and the
  word alignment, as in training, and only a sweep that finds nothing ends with train_fail (phase 6 or 7).
- A wrap is made only where it lands on the line; otherwise the centre stays where the tracked edges put
  it, and the bit is missed only once that centre leaves the line.

No check was eased: the minimum window of 0.3 UI, the wrap margin and the track span are as before.

## Result

`python3 bench/logic.py` on the example parameters (116 codes per UI), model figures. Cases
`jump_track_up` and `jump_track_down`: a forced 0.8 UI eye with bit 0 centred from its fail window, then
bit 0's arrival moved by +75 and −75 ps (0.12 UI, 14 codes) before each of five maintenances, with a PRBS
train read after each.

| Case | Before the fix | After |
|---|---|---|
| jump_track_up: least margin after a maintenance | 0.143 UI | 0.363 UI |
| jump_track_down: least margin after a maintenance | 0.141 UI | 0.363 UI |
| new sweeps | 0 | 5 in each |
| PRBS errors, failed maintenances | 0 | 0 |

The before column is the same bench on the logic without this fix. centre_bench has directed cases for an
edge followed inside the span, an edge moved past it in each direction, and a line too short for the wrap.

Drift run on the model, `python3 bench/model_flow.py --corner tt` and `--corner ss` with `--params` set to
the parameter files that the model bench fitted for the runs of the note above (model figures, 208
maintenances each). Before: those runs, on the logic of the time; after: the same files on this logic,
which also has the two-clock read preamble (note "Logic: an isolated read burst lost its first bit").

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| maintenances ending with train_fail | 8 | 0 | 2 | 0 |
| least margin after a maintenance, steps 201 to 208 | 0.314 UI | 0.374 UI | −0.015 UI | 0.347 UI |
| least margin of the run (just after the VDD step, codes not yet moved) | 0.296 UI | 0.280 UI | −0.015 UI | 0.269 UI |
| code jumps over half a UI (wraps and new sweeps) | 0 | 0 | 8 | 16 |
| PRBS errors | 0 | 0 | 0 | 0 |

At ss bits 0 to 2 still jump between the two ends of the line at most maintenances after the step, as the
line's range at the lock (1.09 UI on that file) is short of the 1.3 UI that a wrap needs; that is the
line's, and the margins after each jump stay above 0.34 UI.
