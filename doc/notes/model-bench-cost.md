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
| Legs, reference ladder, slicer | 6 | 30 s |
| Slicer offset search, 20 mismatch seeds | 1 | 68 s |
| Verilator build | 1 | 101 s |
| Training at the corner, drift run | 2 | 58 s |

The transistor runs are one ngspice thread each. The Verilator build compiles its C++ one file at a time.

## Time-step tolerance

Each deck of the ss run was run again with `.option trtol=14`, as the lane runs, and measured by the
bench's own code; the CPU of the first two rows is from runs alone one after the other, the trains'
from the bench run against two runs side by side after it:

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

The read trains' settling law is fitted on 40 edges whose delays scatter by 1.3 ps about it at the
default tolerance (fit_train_residual_ps), so a single edge moving by 0.55 ps is within the deck's own
scatter. What moves most is the law's edge count at code 40, 7.2 against 8.4 edges: with a lead of only
6 ps and that scatter, the fit has a flat optimum. The model's train delays it gives, over codes 0 to
160 and the train's data edges, move by at most 0.63 ps, and each sampling window's edges by at most
0.52 ps.

## Order and parallel runs

The bench used to run the grid's blocks in a pool of two, then the channel, the slicer offset and the
two read trains in a second pool, then the Verilator build, the training at the corner and the drift
run one after the other. The channel and the offset waited for every strobe point, though they need the
legs alone, and the trains waited behind them. Now one list of runs starts each as soon as what it needs
is done, at most `jobs` at a time, the longest chain first: the legs (a few seconds each), the strobe
point at the corner's own conditions (at ss and ff a grid point, whose lock the trains take), the trains,
the other strobe points, then the channel, the offset, the Verilator build, the reference ladder and the
slicer. The training at the corner and the drift run go side by side. The bench's default is three jobs;
the lane asks for four. Every run is the one it was, with the same inputs.

## Runs

`signoff sim signoff/dapod.toml model --corner C` on the tree before the change; after it the same command
line with the same header and cells (`bench/model_flow.py --jobs J` with the SIGNOFF_ variables of that
run), schematic netlists, beside other helpers' and the coordinator's runs, which load the machine by
different amounts from run to run:

| Figure | ss before | ss after |
|---|---|---|
| strobe_margin_ui | 0.238 (bit 5, step 201) | 0.238 (bit 5, step 201) |
| drift_trained_margin_ui | 0.417 | 0.418 |
| grid locks (t0s0, t0s1, t1s0, t1s1), corner lock | 51, 44, 51, 44; 51 | the same |
| master runs, trims left out | 19, 0 | the same |
| trained codes (vref, trim, pu, pd, DQ0..7) | 37, 51, 38, 54; 97 .. 123 | the same |
| fit_insertion_ps | 953.38 | 953.66 |
| train_c40 settled rise, fall | 1192.89, 1187.02 ps | 1193.16, 1187.35 ps |
| train_c130 settled rise, fall | 1763.54, 1755.10 ps | 1763.80, 1755.34 ps |
| fit_train_edges | 8.09 | 8.79 |
| train_spread_ps | 13.38 | 13.29 |
| pulse_start_ps, channel_eye_mv | −1776.00, 397.93 | −1775.78, 398.27 |
| eye_mv, margin_dq0_ui | 405.41, 0.4637 | 405.75, 0.4641 |
| legs, reference, slicer, offset, short-burst fit, master fits | | the same to the printed digit |
| jobs | 2 | 3 |
| CPU: channel, trains | 148 s, 278 s | 112 s, 252 s |
| CPU: the unchanged runs | 643 s | 688 s |
| CPU, wall | 1,096 s, 673 s | 1,072 s, 427 s |

Every other figure of the two runs' logs and every other value of model.params is the same. The unchanged
runs took 7% more CPU in the second run than in the first, which is the machine's load; the channel and
the trains took 15% less.
