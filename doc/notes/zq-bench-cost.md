# Cost of the ZQ calibration run

The zq bench runs zq_fsm in Icarus inside ngspice (d_cosim) against the transistor replicas and
comparator for the whole long calibration, 384 clock cycles plus the wait to the 448-cycle budget. The
circuit is small (three pod_leg replicas, zq_comp, the divider and the pad, about 400 devices), but every
clock edge costs analog time points. Runs of the first bench deck (with an earlier comparator netlist) at
tt over 1 µs of calibration, one core each:

| Variant | Time points per µs | Analysis time per µs |
|---|---|---|
| clk as an analog pulse source into the logic, comparator clocked at clk (100 MHz) | 6,630 | 41 s |
| clk as a digital oscillator, comparator at clk through a dac_bridge | 7,530 | 45 s |
| as above, comparator clock held still | 1,100 | 5.4 s |
| as above, comparator at clk / 8 (digital divider, dac_bridge) | 1,920 | 8.0 s |
| comparator at clk / 8 from three div2 cells on an analog clk | 8,630 | 78 s |
| clock made inside the Verilog wrapper instead of by ngspice | same points as the oscillator | |

A decision of the comparator costs about 60 time points, and a clock edge about 5 even where nothing
analog moves, because every digital event is a breakpoint. zq_comp is therefore clocked at clk / 8 and
zq_fsm reads one decision in eight cycles: a trial of 32 cycles still sees three or four decisions taken
after its code settled. The divided clock comes from the logic with the other zq_cal inputs.

`.option bypass=1` cut the analysis time by a fifth but moved the found pull-up code from 32 to 31 at tt.
Device bypass reuses a device's last evaluation while its terminal voltages move little, which is the
situation of every late trial of the search, close to the threshold. It is not used. Gear integration
gave the same codes and took longer.

The calibration run ends about 16 ns after done (ngspice's `stop when` on an RC-delayed copy of done)
instead of at the end of the 448-cycle budget, which cuts the simulated time by a sixth at tt and by more
than half with the resistor open. The bench as committed takes 38 to 58 CPU seconds a run over the three
corners and the ten mismatch samples, about 4.5 s of it in the driver run.
