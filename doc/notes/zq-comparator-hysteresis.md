# Hysteresis of the ZQ comparator

An early zq_comp drove a NAND2 SR latch straight from the StrongARM outputs. With no mismatch, a ramp of
inp through inn at 20 mV/µs (decisions at 100 MHz, tt) flipped the output at +1.7 mV going up and −1.7 mV
going down, and a fixed +0.5 mV input held after a run of low decisions was still decided low.

Cause: a NAND input's gate capacitance depends on the level of the other input, which is the SR latch's
own state. The latch output that lost the last decision therefore carried more load at the next one, and
the comparator favoured repeating its last decision. In a binary search that is an offset whose sign
depends on the previous trial.

Fix: each latch output drives one equal inverter, and the SR latch is two NOR2 behind the inverters. Both
inverters start every decision from the same precharged state, so the latch sees the same load whatever
it decided before. The same ramp then flips at +0.1 and −0.1 mV, which is the ramp's resolution (0.2 mV
per decision).

The ramp bench must read the output the way zq_fsm does, just before the next clock rise. Near
metastability both latch outputs fall together for a moment, the SR latch sees set and reset at once and
out glitches high. Timing the output's first rising edge instead counted these glitches as decisions and
showed a false 1.3 to 3 mV shift for going up only.
