# Sign-off run: benches past their time-outs on a loaded machine

## What happened

`.ci/run` on a clean clone of the commit that put the burst bench on the lane's stimulus ran on the
8-core machine while a standalone ff lane (two ngspice runs) and, near its end, `make burst` ran beside
it. Its spec check took 4,563 s and ended in error on three benches, none of them on a figure:

| Bench | Corner | What stopped it |
|---|---|---|
| delay | ff | signoff's own time-out of 45 minutes; the bench had taken 1,404 CPU s on two jobs before |
| model | ss | bench/slicer.py, called by the model bench for the slicer offset, stopped its ngspice run at its own 300 s |
| logic | (none) | bench/logic.py stopped the Verilator build of the logic bench at its own 900 s |

The lanes, zq, vref and slicer benches gave their figures at every corner: 0 errors in 254 bits at tt, ss
and ff, every row met that was met before, and margin_agreement missed at ss as listed.

## Cause

The benches of the three corners run side by side, and each lane, model and delay bench starts two or
three ngspice runs of its own, so the load stood at 13 to 16 on 8 cores for most of the run, and the two
extra runs added about two more. Three benches carried wall-clock limits of their own (slicer 300 s,
vref 300 s, zq 600 s, logic 300 to 1,200 s), which a loaded machine trips with nothing wrong.

## Fix

The benches no longer limit their own runs by seconds: ngspice either finishes or stops with an error,
and the logic benches end by their own cycle counts. signoff's time-out per bench is the only wall-clock
guard, and `patience = 2` in signoff/dapod.toml doubles it for every bench, since the three corners share
the cores by design.
