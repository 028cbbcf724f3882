# Delay bench: where the CPU goes

The delay bench (bench/delay.py) runs five kinds of ngspice transient, each one process on one core:
master runs for the trim search (dly_bias and dly_master at one trim, code 160), master runs for the
code search (the locked trim, one slot a code), the table (every code 0 to 160 as a four-edge burst from
idle), the supply steps, and the four 40-edge read trains. The bench now prints the CPU of each kind
(`cpu_master_trim_s`, `cpu_master_code_s`, `cpu_table_s`, `cpu_supply_s`, `cpu_train_s`) beside `cpu_s`,
and every run's log ends with ngspice's `rusage all`.

## Where it went

`python3 bench/delay.py --corner ss --jobs 3` before the changes below, schematic netlists, the
standalone corner header; counts from the ngspice logs, CPU as the logs' elapsed time of each run:

| Run kind | Runs | Simulated | Time points | Newton iterations | CPU |
|---|---|---|---|---|---|
| table | 9 | 795 ns | 49,983 | 189,112 | 854 s |
| master, code search | 6 | 462 ns | 36,095 | 143,677 | 612 s |
| trains | 4 | 112 ns | 7,201 | 29,215 | 157 s |
| supply steps | 5 | 98 ns | 6,289 | 24,608 | 136 s |
| master, trim search | 14 | 81 ns | 6,209 | 24,542 | 132 s |
| all | 38 | 1,549 ns | 105,777 | 411,154 | 1,892 s (`cpu_s` 1,851) |

Every kind takes 60 to 76 time points a nanosecond, 50 of them set by the 20 ps largest step, and 3.8 to
4.0 Newton iterations a point. The operating point takes 38 to 243 iterations and the netlist set-up 2 to
3 s a run, together about 5% of the whole. So the CPU follows the simulated time, about 1.2 s a
nanosecond: 70% of the analysis is device evaluation, 21% factoring and solving the matrix.

The calibration is not run three times: every master decision is kept, and the three starts asked the
same 123 settings, run once (20 master runs). The trim search ran 14 trims of 5.8 ns each (63 down to
the lock at 51, and 50 ahead of it). The code search ran codes 0 to 119 in six runs of 20 codes, three
clock periods a code, though the search ends at code 109. At ss the decision edge reaches the master's
slicer clock 0.58 to 1.23 ns after its ck800 rise over the codes that the search reaches, and 1.55 ns at
code 160 at the lock.

## Changes

| Change | Effect at ss |
|---|---|
| Code search at two clock periods a code instead of three. master_decisions now fails a slot whose decision edge reaches the slicer clock after the next code's selects move (1.6 ns after its ck800 rise), and such a run is repeated at three periods | code search 462 to 288 ns |
| Code search in runs of 40 codes instead of 20; a run that reaches the predicted end of the search stops two codes past it. The prediction is the delay at the 1 UI flip plus half a UI, carried on at the slope of the last ten codes | six runs to three, codes 112 to 119 no longer run |
| Master runs stop 2,300 ps after their last decision edge instead of 3,100 ps; a run whose last decision is not read inside that is repeated to the whole 2,800 ps bound | trim run 5.8 to 5.0 ns |
| `.option klu` in both decks | same time points and iterations; factor and solve time per iteration 0.90 to 1.12 ms down to 0.42 to 0.52 ms |

No run was repeated at ss. Master decisions against the runs before the changes, at the 14 trims and
codes 0 to 111 of the lock trim: every decision alike, the master delays within 0.26 ps (code search)
and 0.00 ps (trim search). The table, supply and train decks are as before but for KLU.

## Before and after

Whole bench at ss, schematic netlists, standalone corner header. Before: the bench as it was, twice
(`--jobs 3`, then `--jobs 2`). After: all the changes above (`--jobs 2`), twice. The machine was shared
with other work, with a load average between 2 and 10, so a run's CPU moves by up to a fifth with the
load alone: device evaluation took 2.8 to 3.6 ms per Newton iteration for the same decks. The Newton
iterations do not move with the load.

| Figure | Before | After |
|---|---|---|
| trim, code_1ui, code_1p5ui, codes_per_ui | 51, 60, 109, 98 | 51, 60, 109, 98 |
| master_runs | 20 | 17 |
| master_delay_ps | 1200 | 1200 |
| step_ps | 6.979 | 6.979 |
| range_ui | 1.461 | 1.461 |
| insertion_ps | 776.7 | 776.7 |
| duty_error_ps | 54.09 | 54.09 |
| burst_first_edge_error_ps | 47.77 | 47.77 |
| rx_delay_ps, rx_duty_error_ps | 389.8, 24.48 | 389.8, 24.48 |
| monotonic | 1 | 1 |
| supply_sensitivity, supply_step_ps | 1.512, 122 | 1.512, 122 |
| split_rx0_ps, split_rx80_ps | 23.97, 24.7 | 23.97, 24.7 |
| split_line0_ps, split_line80_ps | 32.64, 68.8 | 32.64, 68.8 |
| split_split0_ps, split_split80_ps | 4.956, 5.566 | 4.956, 5.566 |
| train30 settled rise / fall, spread | 1020 / 1051, 37.52 ps | 1020 / 1051, 37.52 ps |
| train30 first rise / fall error, drift, last edge error, settle edges | 5.089 / 7.207, −4.457, 0.2323, 2 | 5.089 / 7.208, −4.457, 0.2323, 2 |
| train103 settled rise / fall, spread | 1478 / 1510, 35.44 ps | 1478 / 1510, 35.44 ps |
| train103 first rise / fall error, drift, last edge error, settle edges | 11.42 / 3.604, −3.182, 1.729, 1 | 11.42 / 3.604, −3.182, 1.729, 1 |
| train126 settled rise / fall, spread | 1620 / 1657, 40.46 ps | 1620 / 1657, 40.46 ps |
| train126 first rise / fall error, drift, last edge error, settle edges | 20.04 / 2.192, −3.412, 1.156, 1 | 20.04 / 2.192, −3.412, 1.156, 1 |
| train160 settled rise / fall, spread | 1817 / 1867, 53.15 ps | 1817 / 1867, 53.15 ps |
| train160 first rise / fall error, drift, last edge error, settle edges | 47.53 / −4.169, −3.246, 2.359, 1 | 47.53 / −4.169, −3.246, 2.359, 1 |
| first_edge_error_ps, train_spread_ps, train_drift_ps, train_last_edge_error_ps, train_settle_edges | 47.53, 53.15, 4.457, 2.359, 2 | 47.53, 53.15, 4.457, 2.359, 2 |
| failed_codes | 0 | 0 |
| delay_table.csv and train_table.csv | | the same to the last digit written |
| simulated time | 1,549 ns | 1,363 ns |
| Newton iterations | 411,154 | 356,085 |
| `cpu_s` | 1,851 (load 2 to 6.5), 2,198 (load 3 to 8) | 1,660 (load 3 to 7.5), 1,549 (load 3 to 10) |

The CPU of each kind in the second run after the changes: trim search 129 s, code search 350 s, table
807 s, supply steps 117 s, trains 146 s. A first run with only the two-period slots, the cut last run of
20 codes and KLU gave the same figures in 1,407 s.

## Tried and left out

Each on the table run of codes 0 to 17 at trim 51 (`delay_0` of the bench, 76.6 ns), against the same
run as the bench had it:

| Variant | Largest change of a delay | Cost |
|---|---|---|
| `.option klu` | 0.00 ps, the same time points | factor and solve time less than half |
| `.option bypass=1` | 0.57 ps | no less device evaluation time |
| `.option trtol=14` | 1.74 ps | 8% fewer time points |
| largest step 30 ps, 40 ps | 5.2 ps, 4.9 ps | 12% and 15% fewer time points |
| largest step 40 ps with `trtol=3`, `trtol=1` (codes 0, 1, 80, 81, 159, 160) | not taken | more time points and rejections than at 20 ps, 1.5 and 2.2 times the time |

A reference run of the same six codes at a 2 ps largest step stopped at 16.6 ns with "timestep too small"
(trouble at dqs_rx's gateb), so the 20 ps runs were not compared with a finer step.

## What is left

At ss the bench still simulates 1,363 ns, 1,005 ns of it in the table, the supply steps and the trains,
at about 1 CPU s a nanosecond on this machine, so it stays near 1,400 to 1,600 CPU s against the 900 s
aimed at. A table burst is 300 ps of select settling, one UI of preamble, four edges and the wait for
the delay bound (1,100 ps plus 9 ps a code) before the next code's selects move; the wait is also the
idle that the next burst's first edges recover from, so shortening it would move burst_first_edge_error_ps.
The trim search is one run a trim from 63 down to the lock, so the fast corners, which lock at low trims,
pay most there; each run now costs about 5 ns of simulation and 2 to 3 s of set-up.

## On the drawn stage

The benches now simulate the extraction with its parallel fingers merged (doc/notes/layout-merged-fingers.md)
and add the stepped master runs and the bias alone (doc/notes/strobe-bias-trim-and-supply.md). `make
layout` ran the bench at the three corners side by side, two processes each, on an otherwise idle 8-core
machine:

| CPU s | tt | ss | ff |
|---|---|---|---|
| Trim search (master, one run a trim from 63) | 217 | 46 | 403 |
| Code search | 162 | 145 | 183 |
| Stepped master runs (search's last steps, boundary) | 146 | 135 | 173 |
| Table | 386 | 354 | 404 |
| Bias alone | 48 | 48 | 57 |
| Supply steps | 59 | 54 | 61 |
| Trains | 67 | 56 | 83 |
| Whole bench (wall) | 1,084 (527 s) | 838 (412 s) | 1,364 (668 s) |

Against the architecture's 20 minutes only ff is over, by its trim search: lock 17 is 46 trims below the
search's start at 63, and its master runs take 403 s.
