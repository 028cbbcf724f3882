# CI run length

CI (`.ci/run`) ran 57 to 70 minutes on 8 cores (3,444 s in the last run: spec phase 2,538 s, faults 771 s,
the rest 135 s; 21,576 CPU s of user time) and must end within 60 minutes once the drawn delay stage
brings its own configuration, signoff/dly_stage.toml, and every bench of signoff/dapod.toml simulates the
extracted stage (DR-35).

## How signoff runs a configuration

signoff 1.6c, as its help and its installed code give it (the help does not describe the order):

- The checks of a run go side by side, and `faults` starts only when every other check has ended.
- `spec` collects the (bench, point) runs that its rows need, each once, in the order of the rows in the
  limits file, and runs them in a pool of max(2, N) threads, where N is `-j` (by default the machine's
  cores, 8). Each run takes one of N cores in signoff's count, whatever it starts itself: the lane starts
  four simulations and then two, the delay bench three, the model bench three.
- Each planted fault is a run of its row alone (`--only =spec --items=ROW`) on a copy of the project with
  N / (number of faults) cores; the four faults start together. At N = 8 each has two, so the model
  fault's three corners run two at a time and then one.
- A tool's time-out is its `minutes` times `patience`; a fault's own run has 60 minutes times `patience`.

For signoff/dapod.toml the 71 runs go in this order: lane at tt, ss and ff; zq at the three corners, then
at tt with seeds 1 to 10; vref at the three corners at VDDQ 1.14 and 1.26 V; slicer at ss at 60, 70 and
80% of VDDQ, then at tt at 60 and 80% with seeds 1 to 20; delay at ss and ff; model at tt, ss and ff;
logic. With eight threads the lanes hold three from the start, the 62 short runs pass through the other
five, and the delay, model and logic benches start after them.

## CPU of each bench

Figures of the last CI run (README) unless marked; "this work" runs were standalone at one corner on a
machine shared with other work, before the changes below.

| Bench | Runs in a sign-off | CPU a run | In a sign-off | Architecture |
|---|---|---|---|---|
| lane | tt, ss, ff | write and read 1,092 + 1,049, 1,034 + 1,034, 1,351 + 1,133 s; its model run about 900 s (not printed in CI) | about 9,460 s | 40 min of wall with its model run; 8 CPU s a simulated UI |
| delay | ss, ff (tt outside CI: 1,493 s) | 1,407, 2,332 s | 3,739 s | 20 min |
| model | tt, ss, ff | 875, 817, 967 s | 2,659 s | 15 min |
| zq | three corners, ten seeds at tt | about 50 s; 62 s at tt (this work) | about 700 s | 1 min |
| vref | three corners at two VDDQ | 19 s at tt (this work) | about 120 s | 1 min |
| slicer | 3 at ss, 40 at tt | 7.4 to 9.5 s at ss (this work) | about 370 s | 0.5 min |
| logic | once | 396 s, 355 s of wall (this work) | 396 s | 10 min |
| stage (dly_stage) | ss | not built here | | 2 min |
| fault dqs_rx_driver_width | model at three corners | as bench model | about 2,660 s | |
| faults driver_leg_multiplier, zq_divider_ratio | zq at three corners each | as bench zq | about 330 s | |
| fault logic_swap_for_slip | logic | as bench logic | 396 s | |

The spec phase is bound by CPU: its runs sum to about 17,400 s, and it took 2,538 s on 8 cores, 0.146 s of
wall a CPU second (1.17 / 8); the lanes end it. The faults phase is bound by the model fault's two waves,
each about one model bench's wall under part load. The lanes and the delay bench are three quarters of the
spec phase; the model bench runs nine times in a sign-off (its own three, inside each lane, the fault).

## Changes

| Change | Effect |
|---|---|
| `make test` runs the unit tests and both configurations side by side (`--output-sync=target`, each printed whole when it ends); a missing or failing configuration fails it | the unit tests' 83 s of wall go inside the spec phase |
| signoff/dapod.toml runs at `-j 12` | each fault gets three cores: the model fault's three corners run at once |
| The lane's model run fits only the grid points that its corner weighs | 414 s against 561 s at ss (note Model bench cost); one point at ss and ff, two at tt |
| Master runs of the model bench stop at the delay bench's short bound; the model keeps its read level between decisions; off the grid the trains wait only on the grid points that the corner weighs | 8% off the master runs, a fifth off the training and the drift run; the model bench's whole CPU moved by less than the load's spread, every figure the same |
| The logic bench builds its three images side by side, four files at a time each, and runs four at a time; its model runs take 113 s against 182 s with the kept read level | 305 against 396 CPU s, 162 against 355 s of wall (`python3 bench/logic.py`, each alone on the shared machine), every case's log the same |
| Time-outs: lane 50, model 20, logic 15 minutes, doubled by `patience` | a hung bench is named before CI's own cut at 120 minutes |

## Estimate

Wall from CPU as the last run spent it (0.146 s a CPU second in the spec phase); the faults phase from the
same ratio where it is bound by CPU, else from the model bench's wall at three jobs (236 s at tt on an
idle machine, about 350 s under the fault phase's load). An estimate, not a run: the whole CI was not run.

| | Spec phase | Faults | Rest | CI |
|---|---|---|---|---|
| Last CI run | 2,538 s | 771 s | 135 s | 3,444 s (57 min) |
| With the changes above, signoff at 8 cores | 16,800 CPU s: 2,440 s | two waves: about 640 s | 50 s | about 3,130 s (52 min) |
| The same at 12 signoff cores, as the Makefile runs it | 2,440 s | 3,250 CPU s at once: about 470 s | 50 s | about 2,960 s (49 min) |
| And the dly_stage configuration beside it (DRC, LVS, extraction, the stage bench and its layout fault: about 450 CPU s, not measured) | +65 s | | | about 3,030 s (50 min) |
| And the extracted stage in every bench (assumed 10% more CPU in the strobe-path decks: the delay bench, the lanes' reads and the model's strobe runs, about 9,000 CPU s in the spec phase and 1,600 in the faults; not measured) | +130 s | +25 s | | about 3,190 s (53 min) |

Runs of one configuration have varied by a fifth with the machine (57 to 70 minutes), so the last line can
reach about 65 minutes. To stay within 60 minutes at that spread the nominal run must be near 49 minutes:
about 2,000 CPU s more must go from the spec phase, whose largest parts are the lanes' write and read runs
(6,690 s) and the delay bench (3,739 s). The OpenROAD flow on the logic (DR-36), at up to 20 minutes on 8
cores, is in neither configuration and not in this estimate.
