# Model: master slicers stuck at their first answer

In the first build of model/dapod_model.sv the master's slicers kept the value they had at time zero: a
sweep of the trim from 63 to 0 read hit_2ui = 0 at every trim, though the printed master delay went through
1.1 to 3.4 clock periods.

## Cause

The update was written as `real delay = master_delay_ps();` inside a `begin` block of an `initial` process.
A variable declared with an initialiser in a static process is static in SystemVerilog, so the initialiser
ran once at time zero and never again. The read command's `real t0 = ...` in an `always` block had the same
fault. Verilator follows the standard here and gives no warning.

## Fix

Inside `initial` and `always` blocks the model declares its variables first and assigns them as a separate
statement. Functions and tasks are declared `automatic`, where an initialiser runs at every call. The unit
bench (tests/cases/model_unit_tb.sv, run by tests/test_model_sv.py) checks the master slicers against the
line equation at every third trim.
