# Logic: the first strobe edge of a burst saw the old delay code

Centring on PRBS found a whole pass window on DQ0 where the model's own pass map had none (case
`fail_window_only`), because the first point of the sweep, code 0, failed in one train only.

## Cause

The sequencer applied a train's codes one or more clk cycles after the train's first command, which is
still 20 ns before its first strobe edge at the pad. The model computes each burst's first sampling instant
when it takes the command, with the code it sees then, so the first edge of every burst commanded before
the change was placed at the old code: bit 16 of the train, the first one checked, came from the wrong
sample.

## Fix

Codes now change as early in the gap between trains as the previous train allows: with the command when the
gate opens four clk2x slots or less after it, else one clk cycle before the gate's clk cycle
(`rtl/dapod_ctrl.sv`, code_delay). That leaves the line at least 26 ns to settle and keeps the change at
least 2 ns after the previous train's last delayed edge. With the model's example read latency of two clk
cycles every command of a train now sees its code. A latency of four cycles or more still meets the model's
early evaluation; the model should take the delay at the edge, not at the command.
