# ngspice exits 0 after errors in a control block

A trial pulse deck computed `2*v(far)/v(source)` after an ac run in which the source had no ac value. ngspice printed "Error: argument out of range for divide" and "Error: no such vector s21", wrote no data file, and still exited with status 0. A check that only looked at the exit status would have gone on to read a stale file from an earlier run.

`channel/channel_check.py` therefore deletes its output files before each run, fails on a non-zero exit or any log line containing "error", and fails when an expected file is missing. Two test decks keep this in place: `tests/cases/channel_broken.sp` (unknown subcircuit, exit 1) and `tests/cases/channel_control_error.sp` (writes its file, then fails in the control block with exit 0).

ngspice's `.param` expressions also have no `pi`: the deck stops with "Undefined parameter". `channel/channel.sp` writes 2π as a number.
