# Lane simulation cost: time-step tolerance

## Finding

The lane's transistor runs set CI's length, and its read run is the longest single run. Its time step is
set by the integrator's truncation-error control at the many edges in flight, not by the 10 ps largest
step: the isolated read burst of `make burst` at tt (codes trained on the model at tt: delay code 126,
trim 25) took 255 CPU s with the 10 ps largest step and 259 s with 20 ps, with the same figures.

## Runs

The same isolated burst (bench/burst_tb.sp, one 16-bit read through channel and pads, schematic
netlists, one ngspice thread each), three runs side by side so that they saw the same load:

| trtol | CPU | Word setup to rx_clk | Fall sample setup | Rise sample hold | Rise sample setup | Fall sample hold | Errors |
|---|---|---|---|---|---|---|---|
| 7 (default) | 253 s | 313.1 ps | 264.1 ps | 286.6 ps | 919.0 ps | 961.7 ps | 0 of 16 |
| 14 | 213 s | 313.0 ps | 264.1 ps | 286.6 ps | 919.0 ps | 961.5 ps | 0 of 16 |
| 25 | 202 s | 313.0 ps | 264.4 ps | 286.7 ps | 919.1 ps | 961.7 ps | 0 of 16 |

## Change

The lane's decks and bench/burst_tb.sp run with `.option trtol=14`: 16% less CPU, every timing figure
within 0.2 ps of the default. Twice the default was taken rather than the larger saving at 25, which
moved one figure by 0.3 ps.

A whole lane at tt with the change (`python3 bench/lane.py --corner tt` on a clean copy of the tree,
the same trained codes as the last CI's tt lane, beside other work on the machine) read its 127 bits
and wrote its 127 with no error; read eye 421.4 mV against 421.0 mV in that CI run, write eye 368.8
against 369 mV, sample phase 0.594 against 0.593 UI, and 1,300 CPU s for the read run against 1,709 s
(8.85 CPU s per simulated UI over both runs against 10.7, under less load than that CI run had).

The Verilator builds of the model bench and the logic bench compile their C++ at -O1 (OPT_FAST and
OPT_GLOBAL) and -O0 for the slow parts: the model's drift_bench took 164 CPU s to build against 215 s
with the defaults, and its drift run printed the same log in the same 59 s.
