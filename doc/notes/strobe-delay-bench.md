# Delay bench: bursts, crossings and run time

The delay bench (bench/delay.py with bench/delay_tb.sp) simulates the strobe path (dqs_rx at its byte load, dly_bias and dly_line) and fills delay_table.csv with one row per code. The first version ran one transient per code at a 2 ps step and took 35 to 60 s of one core per code, so no run covered every code.

## Method

One transient now holds twenty codes. Each code gets a burst: its selects are stepped through 1 kohm, 300 ps later the DRAM source drives one UI of low preamble, then four strobe edges (rise, fall, rise, fall) one UI apart, and the strobe returns to idle with both pins at VDDQ. The burst then waits 1200 ps + 30 ps per code, enough for the slowest corner, before the next code's selects move. The ramp of a select is placed between bursts, so no unit switches under a moving edge.

Delays come from the waveforms (ngspice `wrdata` of dqs_t, dqs_c, clk and out), not from `.meas`. A crossing counts only once the signal has gone on past a band (0.1 V for the strobe difference, 0.2 VDD for clk and out), because the idle strobe rests at zero difference and its numerical noise would otherwise be counted as edges. Each burst must show exactly rise, fall, rise, fall on the input, on clk and on out. A burst with a swallowed pulse or an edge outside its window is reported as a failed code, stays out of the figures, and makes the bench exit non-zero after it has printed the figures of the codes that passed. With `--partial`, which only the lane's code search uses, such codes stay out of the table and the bench exits zero; the lane then keeps the codes from 0 up to the first that failed.

| Figure | Definition |
|---|---|
| step_ps | largest change of the rising or of the falling delay between adjacent codes (second edges of the bursts) |
| range_ui | mean delay at the highest code minus that at the lowest, in UI |
| insertion_ps | mean of the rising and falling delay at the lowest code |
| first_edge_error_ps | largest difference between the first edge after idle and the second edge of the same sense |
| duty_error_ps | largest difference between the falling and the rising delay |
| supply_sensitivity | largest change of delay in % per % of VDD, VDD 5% down, at codes 0, 16, ..., 144, 159 whose delay is at most the insertion plus one UI |
| rx_delay_ps, rx_duty_error_ps | dqs_rx alone, from the second edges |

## Run time

With `tran 2p` ngspice holds its internal step at 2 ps: three codes took 7430 time points and 119 s. The bench now runs `tran 10p STOP 0 20p` with the trapezoidal method, and a `.spiceinit` with `set ngbehavior=hs` in the run folder cuts the model set-up. Against a run at the 2 ps step (a trial line at tt, codes 0, 1 and 80, schematic) a 10 ps limit moved every delay by at most 2 ps and the steps by 0.2 ps at most. On the first-cut circuit at tt a 10 ps and a 25 ps limit agreed within 2.8 ps at codes 0 and 1, and the step between them within 0.7 ps, against a 13 ps step. At codes 80 and 81, where the first cut's stages do not finish their swing, single edges moved by up to 17 ps and the first falling edge by up to 21 ps between limits, so figures there are only as good as that. The bench uses 20 ps. A whole run at tt (160 codes and eleven codes at the low supply) took 939 s of CPU, 480 s on two processes (`--jobs 2`), about 5.5 s of one core per code. That is six to ten times faster than before but still about fifteen minutes of one core, not the two minutes planned for the delay bench. The remaining cost is device evaluation: about 1,100 BSIM4 instances at every Newton iteration, 5.7 ms an iteration at tt.
