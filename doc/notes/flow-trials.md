# Flow trials: the logic through the stock OpenROAD flow

`flow/run_flow.sh WORK` takes dapod_top and every file of rtl/ outside rtl/bench/ through
OpenROAD-flow-scripts for sky130hd (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=WORK`).
bench/flow.py runs it in an empty folder, reads the flow's reports and times the routed design with
OpenSTA, one corner a session. This note gives the settings, the trial runs they were chosen from, and
what stays open. Every figure here is from the routed layout with the flow's own extraction (OpenRCX,
the platform's nominal rules).

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog with packages |
| VERILOG_TOP_PARAMS | N $(LANES), 8 unless a trial sets LANES | the byte; N = 2 and 4 are trial builds only |
| SYNTH_ARGS | -noabc | Yosys's own abc pass maps the adders as ripple chains |
| ABC_CLOCK_PERIOD_IN_PS | 5000 | the flow reads `set clk_period 10.0` from the SDC as 10 ps otherwise (trial 1 ran so, with the same 14,197 cells) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the kit's ss_100C_1v60 and ff_n40C_1v95 | repair at both corners; ss_100C_1v60 is the kit's slow view, below the specification's 1.71 V |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1, 0.05 ns | the bench times each corner in a session of its own, a little off the flow's two-corner session |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the rx_clk delay cells, then the SDC again with the tree built, then repair |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.55 | see the trials |
| Global routing adjustment (flow/fastroute.tcl) | met1 0.6, met2 0.4, met3 to met5 0.15 | met1 and met2 carried 86% of the wire at the platform's 0.2 on every layer |
| POST_GLOBAL_ROUTE_TCL | flow/post_grt.tcl, antenna ratio margin 50% | diodes before detailed routing; each repair after it repeats the router's pin access |
| POST_FINAL_REPORT_TCL | flow/final_netlist.tcl | a netlist that keeps the antenna diodes, which the flow's 6_final.v leaves out while its parasitics name them |
| NUM_CORES | nproc unless set | |
| TMPDIR | /tmp | Yosys's abc hangs where TERM is unset and TMPDIR is long |

## Constraints

flow/dapod.sdc sets clk at 10 ns and clk2x at 5 ns, edge-aligned, and one 5 ns clock on each rx_clk port,
with 0.10 ns of setup and 0.05 ns of hold uncertainty and the 5% derate (early 0.95, late 1.05) on every
cell and net. Once the tree is built, the budgets of the ports on clk and clk2x count from the registers'
mean clock arrival (signoff's sdc.tcl, `at_mean_arrival`), since the controller and the analog blocks are
clocked from the same roots. Before that they count from the clock port.

| Ports | Clock | Budget | Reason |
|---|---|---|---|
| rx_des | its rx_clk at the port | valid 0.29 ns before the rise to 2.0 ns after it | the receive tree's word timing (rx-word-framing.md) |
| reg_we, reg_addr, reg_wdata, wr_data | clk | input 3.0 ns max, 0.5 ns min | the controller's flops, 30% of the period |
| reg_rdata, rd_data, rd_valid, cmd_*, status | clk | output 3.0 ns max, 0 min | the same |
| rst_n | clk | input 2.0 ns max, 0.5 ns min | the controller's reset synchroniser, a flop and the wire |
| master_hit_2ui, master_hit_90, zq_comp | none (asynchronous) | 5 ns from the port, no hold | two flops each |
| codes, trims, enables | clk | output 2.0 ns max, 0 min | the wire to the analog blocks, whose settling follows |
| gate, tx_par | clk2x | output 1.5 ns max, 0 min | the gate latch and the 8:4 stage on the 200 MHz phase |

rx_clk to clk2x carries only the FIFO entries and the Gray write pointer, each bounded by one clk2x period
from its register with clock latency ignored and no hold check. gate and rst_n reach the rx_clk domain's
clear and write enable while rx_clk is stopped, bounded by one clk2x and one clk period. No other path
joins the domains, so they are otherwise asynchronous, and check_setup reports no unconstrained endpoint.

rx_des leaves only 0.29 ns of setup at the port, and the FIFO entries (edfxtp_1) need 0.61 ns at the slow
corner, so every rx_clk tree gets a clkdlybuf4s50_2 at its root after the tree is built (0.85 to 0.95 ns at
ss, 0.31 ns at ff). Without it the rx_clk groups missed setup by 0.50 ns at ss in trial 1.

## Trials

All on this machine with other work running beside them: NUM_CORES = 3 in trials 1 to 4, and 8 in
trial 5, beside a load average of 5 to 8 from other runs. N = 2 and N = 4 are
trial builds of the same top with fewer DQ, not the product. Minutes are the flow logs' elapsed times;
CPU and wall are the whole flow's (`/usr/bin/time`). Slack is from bench/flow.py on the routed design
with the constraints as committed (trial 1 ran the flow with the first constraints, which had no rx_clk
delay cell and no budgets at the mean clock arrival, and was timed afterwards with these).

| Trial | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| RTL, N | before the size cut, 2 | same, 2 | same, 2 | same, 4 | after the size cut, 8 |
| Cells synthesised, routed | 14,197, 16,945 | 14,197, 15,249 | 14,197, 17,015 | 24,530, 30,205 | 16,117, 20,238 |
| Utilisation, density | 40%, 0.55 | 40%, 0.55 | 40%, 0.55 | 40%, 0.55 | 40%, 0.55 |
| Layer adjustment | 0.2 on all | met1 0.6, met2 0.4, upper 0.15 | same | same | same |
| Timing-driven placement | yes | no | yes | yes | yes |
| Antenna margin before detailed routing | none | none | 20% | 20% | 50% |
| Synthesis, min | 0.6 | 0.6 | 0.6 | 1.0 | 0.5 |
| Floorplan to clock tree, min | 2.9 | 3.4 | 3.5 | 7.1 | 6.6 |
| Global route, min | 4.3 | 4.5 | 6.5 | 8.0 | 5.2 |
| Detailed route, min | 15.1 | 16.4 | 11.1 | 21.9 | 6.8 |
| Finish, min | 0.6 | 0.5 | 0.6 | 1.1 | 0.7 |
| Violations after each pass, first routing | 8350, 4476, 3901, 554, 67, 30, 8, 8, 0 | 4832, 1407, 1004, 131, 5, 0 | 5009, 1300, 1345, 207, 13, 1, 1, 0 | 8175, 2171, 1948, 151, 31, 5, 0 | 5671, 1325, 1108, 44, 0 |
| Antenna violations after it, and the reroutes | 6: 184, 48, 20, 0 | 17: 463, 99, 93, 0; 1: 43, 5, 2, 0; 1: 6, 3, 2, 0 | 10: 331, 140, 117, 11, 0 | 43: 1079, 426, 333, 12, 0; 1: 16, 0 | 6: 154, 26, 29, 0; 1: 17, 5, 6, 0 |
| Route and antenna violations at the end | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| met1 and met2 share of the routed wire | 86% | 69% | 71% | 69% | 72% |
| Setup slack slow, fast (ns) | −4.609, 0.006 | −5.210, 0.337 | −4.570, 0.346 | −8.571, 0.355 | −13.282, 0.343 |
| Hold slack slow, fast (ns) | 0.506, 0.110 | 0.161, 0.134 | 0.456, 0.122 | 0.473, 0.128 | 0.256, 0.094 |
| Endpoints failing setup at slow | 761 | 910 | 303 | 729 | 974 |
| CPU, wall | 3,561 s, 23.2 min | 3,912 s, 25.7 min | 3,278 s, 22.6 min | 5,824 s, 39.4 min | 5,277 s, 20.1 min |

Trial 1 is the platform's routing set-up: met1 and met2 carried 86% of the wire and the first pass left
8,350 violations, 4,729 of them met1 shorts. Trial 2 moved a fifth of the wire off met1 and met2 and cut the
first pass to 4,832. Placement without timing drive cost the clk2x and reset paths up to 3 ns of
setup, so trial 3 kept it. In trials 2 and 3 a detailed-routing run took about seven minutes and every
antenna repair after it about three, two of them in the router's pin access, which each run repeats: trial
2 spent nine minutes in three repairs. The margin of 20% in trial 3 left one repair, and trial 4 at twice
the cells still found 43 antennas after routing, so the margin went to 50% for trial 5, which inserted
diodes on 166 nets before routing and still found 6 antennas after it and 1 after that repair.

Two more trials at N = 2 with the settings of trial 5 moved the floorplan, and neither routed. At 55%
utilisation and density 0.70 (trial 6) the first global route ended with 1,937 tracks of overflow, met1
and met2 at 80% and 79% of their derated tracks, after 3.5 minutes to the clock tree and 4.0 in global
routing (1,031 CPU s, 8.2 minutes). At 30% and 0.45 (trial 7) the first global route had no overflow at
32% usage, but the incremental route after the timing repair stopped with congestion (GRT-0116) after 3.9
minutes in global routing (992 CPU s, 8.2 minutes); that run was not pursued. So the floorplan stays at
40% and 0.55.

Time grows faster than the cells: from 14,197 to 24,530 synthesised cells (1.7 times) the flow took 1.74
times the wall time and 1.78 times the CPU, floorplan to clock tree twice as long.

Trial 5 is the byte as the bench runs it (N = 8) on the logic cut to about 15,000 cells: 20.1 minutes on
eight threads beside other work, against the 20 minutes that the architecture allows on 8 cores. Timing
repair took 4.8 minutes of it (98 s after the tree, 186 s after global routing) on the 974 endpoints that
the RTL leaves failing, and timing-driven global placement 3.2 minutes.

## Open

The constraints and the flow leave no route or antenna violation and no failing hold at either corner,
but the RTL misses setup at the slow corner: by 4.6 ns (N = 2) and 8.6 ns (N = 4) before the size cut, and
by 13.3 ns at N = 8 after it. flow-rtl-timing.md lists the paths.
