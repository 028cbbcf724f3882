# Model: reading the parameter file in Verilator

The model's coefficients come from a text file of `name = value` lines (model/model_params.sv). A
first reader used `$sscanf(line, "%s = %f %s", ...)` and took a count of 2 as a good line.

## What went wrong

Under Verilator 5.046, `$sscanf` returns -1, not the number of items converted, when the input ends before
the format does, so a good line (`a[3] = 1.5e-3`) and an empty one both gave -1, and `c=3` came back as the
name `c=3` with the previous line's value left in place. A garbled file could have been read as a good one.

## Fix

The reader strips the comment, splits the line at its `=`, and checks the name's characters and the value's
(digits, one point, an optional exponent) itself before it converts the value with `$sscanf`. A line that is
not `name = value`, a name given twice, an empty file or a missing name ends the simulation with `$fatal`.
tests/test_model_sv.py feeds the model a garbled value, a missing name and a duplicate, and each must make
the simulation exit non-zero.
