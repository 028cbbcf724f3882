# Model bench cost

## Where the CPU goes

The model bench (bench/model_flow.py) runs nine times in a sign-off: bench `model` at three corners,
inside bench `lane` at three corners (without the drift run), and once for each corner of a fault on
row strobe_margin. One run at ss before the change (`signoff sim signoff/dapod.toml model --corner ss`,
schematic netlists, two jobs, beside other benches on the machine) took 1,096 CPU s and 673 s wall:

| Part | Runs | CPU |
|---|---|---|
| Strobe path on short bursts, one deck a grid point | 4 | 149 s |
| Master at code 160, the lock search and the trim law | 19 | 239 s |
| Read trains at codes 40 and 130 | 2 | 278 s |
| Channel with the terminating legs | 1 | 148 s |
| Legs and slicer (the reference ladder's run records no CPU) | 5 | 29 s |
| Slicer offset search, 20 mismatch seeds | 1 | 68 s |
| Verilator build | 1 | 101 s |
| Training at the corner, drift run | 2 | 58 s |

The transistor runs are one ngspice thread each. The Verilator build compiles its C++ one file at a time.

## Time-step tolerance

Each deck of the ss run was run again with `.option trtol=14`, as the lane runs, and measured by the
bench's own code. The channel, master and strobe-path decks ran one after the other, once at each
tolerance; the trains' CPU at trtol 7 is from the bench run, at trtol 14 from two runs side by side:

| Deck | CPU, trtol 7 (default) | CPU, trtol 14 | Largest change of a figure |
|---|---|---|---|
| Channel, 127 bits | 143 s | 99 s | pulse start 0.22 ps; eye 397.9 against 398.3 mV; low level, swing and the pulse's sum the same to 0.01 mV |
| Read train, code 40 | 145 s (in the bench) | 112 s | settled rise 0.28 ps, fall 0.33 ps, each edge's delay within 0.56 ps |
| Read train, code 130 | 133 s (in the bench) | 104 s | settled rise 0.27 ps, fall 0.24 ps, each edge's delay within 0.54 ps |
| Master at trim 63, grid point 0 | 12.8 s | 10.5 s | master delay 1102.6 against 1103.4 ps; the same decisions |
| Strobe path at trim 63, grid point 0 | 34.0 s | 37.8 s | rows up to 1.3 ps (code 0 fall); rx_ps 0.7 ps, duty_ps 0.5 ps |

The channel and the read trains take the tolerance. The strobe-path deck gains nothing and moves its
rows by more than 0.5 ps; the master gains a fifth of 12 s a run but moves the master's delay, from
which the trim law and the model's master are fitted, by 0.8 ps. Both keep the default.

The trains' figures at trtol 14 lie within the deck's own time-step error. The same ff and ss train
decks run at trtol 3.5 (`.option trtol=3.5`, 1.7 times the CPU) move the settled delays by 0.8 to 1.0 ps
the other way; at trtol 14 they move by 0.1 to 0.5 ps:

| Train | trtol 7: settled rise, fall, lead, edges | trtol 14 | trtol 3.5 |
|---|---|---|---|
| ss, code 40 | 1192.89, 1187.02, 6.19 ps, 7.25 | 1193.16, 1187.35, 5.77 ps, 8.37 | 1192.07, 1186.29, 5.89 ps, 8.11 |
| ff, code 40 | 927.21, 953.66, 26.53 ps, 1.44 | 927.57, 954.18, 26.49 ps, 1.44 | 926.19, 952.90, 27.12 ps, 1.39 |
| ff, code 130 | 1428.42, 1460.31, 27.26 ps, 2.40 | 1428.54, 1460.67, 27.86 ps, 2.33 | 1427.42, 1459.72, 28.84 ps, 2.25 |

Each edge's delay moves by up to 0.85 ps from trtol 7 to 14 and by up to 1.4 ps from 7 to 3.5; the
settling law's residual is 0.8 to 1.3 ps at every tolerance. Where the law's lead or edge count moves
most (ss code 40, ff code 130) trtol 14 lands nearer the tighter run than the default does. The model's
train delays, over codes 0 to 160 and a train's data edges, move by at most 0.63 ps at ss and 0.83 ps at
ff, and each sampling window's edges by at most 0.52 and 0.47 ps.

## Order and parallel runs

The bench used to run the grid's blocks in a pool of two, then the channel, the slicer offset and the
two read trains in a second pool, then the Verilator build, the training at the corner and the drift
run one after the other. The channel and the offset waited for every strobe point, though they need the
legs alone, and the trains waited behind them. Now one list of runs starts each as soon as what it needs
is done, at most `jobs` at a time, the longest chain first: the legs (a few seconds each), the strobe
point at the corner's own conditions (at ss and ff a grid point, whose lock the trains take), the trains,
the other strobe points with the reference ladder and the slicer (off the grid, at tt, the lock search
waits on all of them), then the channel, the offset and the Verilator build. The training at the corner and the drift run go side by side. The bench's default is three jobs;
the lane asks for four. Every run is the one it was, with the same inputs.

## Runs

Before the change, `signoff sim signoff/dapod.toml model --corner C` with the bench's two jobs. After it,
`bench/model_flow.py --jobs J` with the same header, cells and SIGNOFF_ variables as that run (at most
three ngspice runs at a time beside other work). Schematic netlists; every run beside other benches,
which load the machine by different amounts from run to run. The ss run at three jobs still started the
reference ladder and the slicer last; the others ran the order above.

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| strobe_margin_ui (bit, drift step) | 0.238 (5, 201) | 0.238 (5, 201) | 0.346 (1, 206) | 0.344 (6, 201) |
| drift_trained_margin_ui | 0.417 | 0.418 | 0.383 | 0.384 |
| wraps, drift PRBS errors | 1, 0 | 1, 0 | 3, 0 | 3, 0 |
| grid locks t0s0, t0s1, t1s0, t1s1; corner lock | 51, 44, 51, 44; 51 | the same | 15, 12, 7, 4; 12 | the same |
| master runs | 19 | 19 | 20 | 20 |
| trained vref, trim, pu, pd; DQ0 and DQ7 codes | 37, 51, 38, 54; 97, 123 | the same | 37, 12, 5, 10; 33, 64 | the same |
| fit_insertion_ps | 953.38 | 953.66 | 719.15 | 719.62 |
| train_c40 settled rise, fall (ps) | 1192.89, 1187.02 | 1193.16, 1187.35 | 927.21, 953.66 | 927.57, 954.18 |
| train_c130 settled rise, fall (ps) | 1763.54, 1755.10 | 1763.80, 1755.34 | 1428.42, 1460.31 | 1428.54, 1460.67 |
| train_spread_ps | 13.38 | 13.29 | 51.95 | 51.89 |
| pulse_start_ps | −1776.00 | −1775.78 | −1772.83 | −1772.57 |
| channel_eye_mv | 397.93 | 398.27 | 446.06 | 446.51 |
| eye_mv, margin_dq0_ui | 405.41, 0.4637 | 405.75, 0.4641 | 454.08, 0.4215 | 454.49, 0.4221 |
| jobs | 2 | 3 / 2 | 2 | 1 |
| CPU of the channel | 148 s | 112 s / 91 s | 152 s | 96 s |
| CPU of the read trains | 278 s | 252 s / 239 s | 379 s | 311 s |
| CPU of the unchanged runs | 643 s | 688 s / 610 s | 763 s | 733 s |
| CPU, whole bench | 1,096 s | 1,072 s / 960 s | 1,329 s | 1,177 s |
| wall | 673 s | 427 s / 547 s | 844 s | 1,236 s (one job) |

The legs, reference ladder, slicer, slicer offset, short-burst and master fits and every other figure of
the logs and value of model.params are the same in each pair. The drift run's worst margin at ff moved
by 0.002 UI and to another bit: at step 201 bit 6 now trains one delay code away from where it did
(0.353 against 0.344 UI), while the old worst, bit 1 at step 206, is 0.346 in both. A shift of a few
tenths of a picosecond in the model decides such a code step somewhere in the 208 maintenances.

At tt the bench ran after the change (`signoff sim signoff/dapod.toml model --corner tt`, three jobs,
1,130 CPU s, 437 s wall) and is compared with a run of the main tree's sources of the same cells, rtl/,
model/ and model bench (1,273 CPU s, 886 s wall, two jobs), read from its run folder and not repeated
here. The off-grid path ran: the lock search on the corner's master (trims 27 to 29) after the grid
points. strobe_margin_ui (0.241), the locks (grid 31, 28, 28, 25; corner 28; model 27), the trained codes
and every fit but the trains' and the channel's are the same. The settled delays move by 0.11 to 0.35 ps,
pulse_start_ps by 0.24 ps, but the settling law's lead moves by −1.3 ps at code 40 and +2.8 ps at code
130 while its edge count moves from 3.26 to 2.73 edges: the lead and the edge count trade against each
other in the fit, which the first data edge (0.39 and 0.56 ps) pins far more tightly than either. The
model's sampling windows move by at most 0.61 ps; its first data edge at code 0, extrapolated from the
two train codes, by 2.3 ps. No tighter-tolerance train was run at tt.

The unchanged runs' CPU varies by 15% from run to run with the machine's load (the same master deck took
12.8 s alone and 10 to 17 s inside bench runs). Across the three runs after the change, the channel took
36 to 57 s less and the trains 26 to 68 s less than before: 60 to 125 s a corner, 6 to 9% of the bench.

## Parallel runs

At ss the order cut the wall time at two jobs from 673 s to 547 s, and three jobs to 427 s (three
runs under different loads). More jobs
start the same runs earlier and add none, so they cost no CPU beyond what the machine's load adds to
every run. Three jobs keep the bench's ngspice runs within three at a time; four (as the lane asks) would
start the second train beside the other strobe points; the chain of one strobe point and a read train,
about 200 s of CPU at ss and ff, then bounds the block runs (an estimate; four jobs were not run here).

## Not changed

- The strobe path and master decks (the delay bench's) keep the default tolerance, as above.
- The read train runs about 2 ns past its last sampling clock (its tail bounds the delay at code 160 at
  the weakest lock); that is 3 to 5% of its time points. The half nanosecond of idle before the preamble
  is 64 points. Neither was cut.
- No decision is asked twice: each grid point's master runs are kept by trim, and at ss and ff the
  corner's lock is its grid point's. At tt the corner is off the grid and its lock is searched on the
  corner's own master, which the lane needs.
- The Verilator build (about 100 s a run, nine times a sign-off), the slicer offset search (the slicer
  bench's, 60 to 75 s) and the drift run (45 to 65 s) are as they were.

## Open

The settling law's lead and edge count are poorly pinned apart (above, at tt); a tolerance change of a
few tenths of a picosecond on each edge moves the lead by up to 2.8 ps. Returning the read trains to the
default tolerance (one line of bench/strobe_train_tb.sp) keeps the channel's saving alone.

At the default tolerance the read trains' settled delays are about 1 ps later than at trtol 3.5, at both
corners run. The train terms are differences against the short-burst decks, which were not run at a
tighter tolerance; how much of that error cancels is not known.

## Second pass

### Where the CPU goes

Bench `model` at tt before and after the changes below, each `python3 bench/model_flow.py --corner tt
--jobs 1` on its own tree (this one and a copy of it at the commit before), both started together so that
they ran under the same load of other work (5 to 6 on 8 cores); schematic netlists:

| Part | Runs | CPU before | CPU after |
|---|---|---|---|
| Strobe path on short bursts, one deck a grid point | 4 | 68.1 s | 67.0 s |
| Master at code 160, grid points and the corner | 21 | 130.6 s | 120.6 s |
| Read trains at codes 40 and 130 | 2 | 184.9 s | 199.0 s |
| Channel with the terminating legs | 1 | 60.5 s | 64.5 s |
| Slicer offset search, 20 mismatch seeds | 1 | 44.8 s | 44.4 s |
| Legs and slicer (the reference ladder's run records no CPU) | 5 | 20.0 s | 18.5 s |
| Verilator build | 1 | 79.8 s | 79.2 s |
| Training at the corner, drift run | 2 | 46.5 s | 36.5 s |
| Whole bench (`cpu_s`), wall | | 652.1 s, 652 s | 648.3 s, 649 s |

The two trains are the same decks before and after and took 14 s more after: run to run the load moves a
deck's CPU by up to a tenth, more than the changes save here. The transistor runs are 75% of the bench, and
a train alone (31.6 ns, 3,700 time points, 7,869 equations) spends three quarters of its analysis in device
evaluation, 400 of its 911 transistors in the four terminating pod_leg instances of the two strobe pads.

### Changes

| Change | Effect |
|---|---|
| Master runs stop 2,000 ps after their decision edge plus 300 ps (the delay bench's first bound), 5.0 ns in all against 5.8 ns, and run again to the whole 2,800 ps only where the decision is not read inside it | 426 time points against 490 at trim 63, grid point 0; no run at tt was repeated; masters 131 to 121 s |
| The model keeps its read level (`low_v`, six fixed-point steps with four grid look-ups each, asked at every read decision) with the code, half finger, temperature and VDDQ it came from | drift run 36.5 to 28.8 s, training 10.0 to 7.7 s; the drift bench alone on the example parameter file, old and new build in turn: 39.8 and 36.9 s against 30.6 and 24.4 s, the same log line for line |
| Off the grid (tt) the corner's lock search starts from the lock of the points that the corner weighs, the two at nominal supply, which is the whole model's lock there, so it and the trains no longer wait on the two low-supply points; the reference ladder and the slicer, which it also needs, run ahead of those | by the schedule below, 218 s against 236 s at three jobs; the same start, so the same decisions |
| The lane's model run (`bench_for_lane`, also `make burst`) fits only the grid points that its corner weighs: one of four at ss and ff, the two at nominal supply at tt. A grid axis of one value has equal low and high entries, which the model weighs as its one point (`model/dapod_model.sv` refuses a grid from high to low) | below |

The block runs that remain are the same decks, run at the same conditions, as before.

### Figures at tt

All 122 figures of the two runs above are the same to the last digit printed, model.params is the same
byte for byte, and so is the drift run's log: strobe_margin_ui 0.241 (bit 1, step 201), trained DQ0
margin 0.441 UI, locks 31, 28, 28, 25 on the grid and 28 at the corner (model 27), trained codes 38, 27, 23,
30 (reference, trim, pull-up, pull-down), DQ0 at code 125, eye 429.2 mV, trains settled at 1041.67 /
1054.21 ps (code 40) and 1575.32 / 1590.24 ps (code 130), slicer offset 3 sigma 23.1 mV.

### The lane's model run at ss

`bench_for_lane` at ss with the corner's standalone header, one job, on both trees at once as above:

| | Before (whole grid) | After (the corner's point) |
|---|---|---|
| Strobe points, master runs | 4, 19 | 1, 6 |
| Leg runs | 4 | 1 |
| Trained codes: reference, trim, pull-up, pull-down; DQ0 to DQ7 | 37, 51, 38, 54; 97, 100, 103, 107, 110, 114, 120, 123 | the same |
| Figures at the corner (eye, margins, sample phases, fits, trains, offsets: 102) | | the same |
| Figures that differ | the grid's other points, and the worst line, trim and leg residual over the points run | |
| CPU (`cpu_s`), wall | 561 s, 563 s | 414 s, 414 s |

The model's grid terms at the corner, its pulse and its offsets are the same numbers in both parameter
files. At tt (two points, two jobs, this tree) `bench_for_lane` took 452 CPU s and 232 s of wall, with 9
master runs against 18, and its 104 figures at the corner (codes 38, 27, 23, 30; DQ0 to DQ7 at 125, 128,
132, 27, 31, 35, 38, 41; eye 429.19 mV; DQ0 margin 0.4409 UI) are those of the whole bench's run at tt
above; the bench's own run took 637 CPU s and 350 s with its two extra strobe points and the drift run.

### Tried and left out

| Variant | Effect | Why left out |
|---|---|---|
| Read train at code 40 (tt) with a 15 ps and a 20 ps largest step in place of 10 ps | 71 and 66 s of CPU against 97 s | settled rise 1.2 and 1.5 ps later, the settling law's lead 16.8 and 14.6 ps against 19.4 ps, an edge's delay up to 1.5 and 2.6 ps; the lane's decks run at 10 ps, which the channel's step-size note sets |
| `.option bypass=1` (a device whose terminals have not moved keeps its last evaluation) in the train and channel decks | train at code 40 alone 77.5 s against 97.5 s run beside it; channel 54 s against 63 s | the channel's levels within 0.12 mV, but the trains' settled delays 0.5 ps earlier, the code-130 train's lead 17.4 ps against 20.9 ps and its edge count 3.6 against 2.7, and in a whole bench run at tt the drift run's trained margin 0.395 UI against 0.402 UI |
| Verilator: all C++ in one file (`VM_PARALLEL_BUILDS=0`) | build 51 and 58 s against 53 and 63 s; drift run 43 and 41 s against 38 and 43 s | inside the load's spread |
| Verilator: the model's C++ at -O2 | build 77 and 89 s; drift run 33 and 31 s | the build costs more than the run saves, and the lane builds without a drift run |
| Verilator's runtime library at -O0, -O2, -O3 | run 64 s; build 74 and 76 s with runs of 36 and 46 s | slower, or inside the spread |
| Verilator `-O3` | build 66 s, run 43 s | no gain |

### Jobs

A list schedule of the runs in run_jobs's order, with the task times of the run at two jobs before the
changes (an estimate; that run took 322 s against the schedule's 315 s), gives for the block runs and the
training:

| Jobs | 1 | 2 | 3 | 4 | 5 to 8 |
|---|---|---|---|---|---|
| tt, off the grid | 564 s | 315 s | 236 s | 213 s | 190 s |
| a grid corner | 546 s | 305 s | 208 s | 181 s | 161 s |

Beyond five jobs the chain bounds the bench: a strobe point with its master search, the trains and the
drift run. With the changes above the same schedule gives 303, 218, 207 and 179 s at tt for two, three,
four and five or more jobs. Three jobs stay the default: inside a sign-off the bench runs beside the other benches, where
more jobs add processes and memory (about 430 MB an ngspice run) but no CPU, and the fault on row
strobe_margin now runs its three corners at once (note CI run length).
