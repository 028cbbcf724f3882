# Delay bench: bursts, crossings and run time

The delay bench (bench/delay.py with bench/delay_tb.sp) first finds the starving-current trim, then simulates the strobe path (dqs_rx at its byte load, dly_bias at that trim, dly_line and rx_dq's two clock splitters) and fills delay_table.csv with one row per code, 0 to 160. The first version ran one transient per code at a 2 ps step and took 35 to 60 s of one core per code, so no run covered every code.

## Calibration

rtl/dly_cal.sv makes every decision of the trim search and the code search. bench/delay_cal_tb.sv runs it under Icarus; at each new setting of trim and master code it asks delay.py, on its standard input, for the master's decision, and delay.py answers from an ngspice run of bench/delay_master_tb.sp (dly_bias at that trim, spice/dly_master.sp on the bench's ck800 phases through 100 ohm). A trim setting is run alone at code 160; code settings run forty to a transient, each code with its selects moved 900 ps before the ck800 edge whose slicer decisions it takes, two periods a code, and a slot whose decision edge has not left the line when the next code's selects move fails the run, which then runs again at three periods a code (doc/notes/delay-bench-cost.md). The n-th rise of the master's slicer clock belongs to the n-th ck800 rise, since the line keeps edges in order; a rise missing or out of step fails the run. The trims and codes the search is likely to ask next run on the spare processes, and every answer is kept, so the calibration runs three times at the cost of one: after reset, after a first calibration against a stand-in master that never reaches 2 UI (trim pinned at 0, fail), and after one against a stand-in that locks at trim 32. All three must lock alike, or the bench fails.

Two more master runs step the trim within one transient at dly_cal's own timing, once the lock is known:
the trim search's last steps, from the settled operating point two trims above the lock down one trim
every SETTLE + 1 clk cycles (SETTLE read from rtl/dly_cal.sv) to the lock, and the range boundary of the
trim nearest the lock (15/16, 31/32 or 47/48), from the trim above it down across it and back up. The
master runs at code 160 with its clock running throughout, and each decision is the slicers' latched
output as dly_cal reads it through dapod_top's two flops, SETTLE − 1 cycles after the change: the last
slicer clock rise at least 500 ps before that instant. Each decision and its master delay are set
against the settled run of the same trim, the run of one trim from its own operating point that the
search uses (the boundary's trims run so too where the search did not reach them). A last run takes
dly_bias alone through every trim at the corner's VDD and 5% below (bench/delay_bias_tb.sp), its outputs
each into one copy of the stage's starving device with its drain held 0.9 V from its source.

## Method

One transient now holds twenty codes. Each transient starts with a burst at its first code that is not measured (the first burst after the operating point came out up to 7 ps faster at ff). Each code gets a burst: its selects are stepped through 1 kohm, 300 ps later the DRAM source drives one UI of low preamble, then four strobe edges (rise, fall, rise, fall) one UI apart, and the strobe returns to idle with both pins at VDDQ. The burst then waits 1200 ps + 30 ps per code, enough for the slowest corner, before the next code's selects move. The ramp of a select is placed between bursts, so no unit switches under a moving edge.

Delays come from the waveforms (ngspice `wrdata` of dqs_t, dqs_c, clk, out and the slicer clock sclk), not from `.meas`. A crossing counts only once the signal has gone on past a band (0.1 V for the strobe difference, 0.2 VDD for clk and out), because the idle strobe rests at zero difference and its numerical noise would otherwise be counted as edges. Each burst must show exactly rise, fall, rise, fall on the input, on clk and on out. A burst with a swallowed pulse or an edge outside its window is reported as a failed code, stays out of the figures, and makes the bench exit non-zero after it has printed the figures of the codes that passed. With `--partial`, which only the lane's code search uses, such codes stay out of the table and the bench exits zero; the lane then keeps the codes from 0 up to the first that failed.

| Figure | Definition |
|---|---|
| trim, code_1ui, code_1p5ui, codes_per_ui | dly_cal's lock, the same from all three starts |
| master_delay_ps | master at code 160 and the found trim, ck800 to its slicer clock |
| step_ps | largest change of the rising or of the falling delay between adjacent codes (second edges of the bursts) |
| range_ui | mean delay at the highest code minus that at the lowest, in UI |
| insertion_ps | mean of the rising and falling delay at the lowest code |
| first_edge_error_ps | largest difference, over the read trains of 40 edges at codes 30, 103, 126 and 160, between the first rise or fall after idle and the settled delay of the same sense (doc/notes/strobe-train-settling.md) |
| burst_first_edge_error_ps | the earlier figure: largest difference between the first edge of a four-edge burst after idle and the second edge of the same sense |
| duty_error_ps | largest difference between the falling and the rising delay |
| supply_sensitivity, supply_step_ps | largest change of the delay to the slicer clock, in % per % of VDD and in ps, every block's VDD 5% down, at codes 0, 16, ..., 144, 160 whose delay is at most the insertion plus 1.3 UI |
| split_rx0_ps, split_line0_ps, split_line80_ps, split_split0_ps (and at 80) | signed move of the delay to the slicer clock when only dqs_rx's, only the line's (with dly_bias) or only the clock splitters' VDD steps 5% down, at codes 0 and 80 |
| steps_decisions_equal, steps_lock, steps_lock_equal | 1 when every decision of the two stepped runs equals the settled run's at its trim; the stepped search's lock (its first trim read high after a low) and 1 when it equals dly_cal's |
| steps_delay_error_ps, steps_error_steps | largest difference between the master delay at a stepped decision and the settled delay of its trim, in ps and in steps (against the settled delay's move from the trim before) |
| steps_boundary, steps_settle_cycles | the trim below the boundary crossed, and dly_cal's SETTLE |
| bias_span_n, bias_span_p, bias_step_pct, bias_monotonic | dly_bias alone: each output's current at trim 63 over trim 0, the largest step in %, 1 when every step is up |
| bias_supply_sensitivity, bias_supply_sensitivity_lock | the output currents' move in % per % of VDD, worst over trims and outputs, and at the lock |
| bias_loop_error_mv | largest \|fb − vref\| over trims at both supplies |
| bias_current_ma, bias_current_top_ma | the cell's own supply current at the lock and at trim 63 |
| cpu_s | CPU of the bench's simulations |
| rx_delay_ps, rx_duty_error_ps | dqs_rx alone, from the second edges |

## Run time

With `tran 2p` ngspice holds its internal step at 2 ps: three codes took 7430 time points and 119 s. The bench now runs `tran 10p STOP 0 20p` with the trapezoidal method, and a `.spiceinit` with `set ngbehavior=hs` in the run folder cuts the model set-up. Against a run at the 2 ps step (a trial line at tt, codes 0, 1 and 80, schematic) a 10 ps limit moved every delay by at most 2 ps and the steps by 0.2 ps at most. On the first-cut circuit at tt a 10 ps and a 25 ps limit agreed within 2.8 ps at codes 0 and 1, and the step between them within 0.7 ps, against a 13 ps step. At codes 80 and 81, where the first cut's stages do not finish their swing, single edges moved by up to 17 ps and the first falling edge by up to 21 ps between limits, so figures there are only as good as that. The bench uses 20 ps. A whole run at tt (160 codes and eleven codes at the low supply) took 939 s of CPU, 480 s on two processes (`--jobs 2`), about 5.5 s of one core per code. That is six to ten times faster than before but still about fifteen minutes of one core, not the two minutes planned for the delay bench. The remaining cost is device evaluation: about 1,100 BSIM4 instances at every Newton iteration, 5.7 ms an iteration at tt.

With the calibration in front, a whole corner took 949 s of CPU at ss (370 s on three processes), 1262 s at tt (572 s) and 1139 s at ff (553 s) in the sign-off runs (`signoff sim signoff/dapod.toml delay`, schematic), over the fifteen minutes aimed at for tt and ff. The trim search costs one master run of about 5 s a trim, and it steps from trim 63 down to the lock (51 at ss, 24 at tt, 5 at ff), so the fast corners pay most; the code search adds five or six runs of twenty codes at about 40 s, and the table of 161 codes with the supply steps the rest. Those figures are from an earlier form of the bench; doc/notes/delay-bench-cost.md has the present split of its CPU.
