# Logic: setup at the slow corner after the logic was shared

The first run of the flow bench on the shared byte logic (bench/flow.py's flow at N = 8, four cores beside
other work, 26.7 minutes of wall time) routed with no violation but missed setup at the slow corner
(sky130_fd_sc_hd__ss_100C_1v60 with the 5% derate) by 13.19 ns in clk, 3.73 ns in clk2x and 0.32 ns on the
FIFO entries' crossing, and the repair that tried to close them took the design to 20,021 cells against
15,970 after synthesis.

## Causes

| Group | Path | Cause |
|---|---|---|
| clk, −13.19 ns | the centring engine's bit select through the selected bit's state, the sweep or track decision (about 70 cells deep) and back into the bit's state | sharing one engine put an 8:1 state mux in front of the decision, and the decision was taken and written in one cycle |
| clk2x, −3.73 ns | the sequencer's phase through the gate slot select and gate_timer's 64:1 pending mux into rx_framer's train end | a clk-domain decode feeding clk2x logic, with half a clk cycle for all of it |
| clk2x | the sequencer's phase through each receive path's alignment into the aligned word | the alignment for the receive paths was decoded from the phase combinationally |
| FIFO crossing, −0.32 ns | an entry through the read mux and the 16-bit shift into the aligned word | the shift sat on the one-clk2x-period crossing path |
| clk, −5.1 ns (before the clock tree, once the above were mended) | the train queue's state through the DQ's PRBS advance and the word's 16-bit popcount into the saturating error count | the count was summed in the cycle the word came |

## Fixes

- read_centre takes every input of a decision into snapshot registers with the request and writes the
  result DECIDE_CYCLES = 4 cycles later; the sequencer waits on the engine's pending flag before it reads
  the bits' state. flow/dapod.sdc gives the paths from the snapshot registers four cycles for setup
  (`set_multicycle_path` from `ctrl.centre.snapshot_*`). A first try named the state snapshot `held`, and
  Yosys kept that name for its registers, so the constraint missed them and the run kept the same −13 ns.
- The receive paths' alignment is a register in dapod_ctrl, and the gate phase's decode for the slot select
  is a flop of its own.
- gate_timer gives rx_framer each read's slot one clk2x cycle late from a register; the gate itself still
  opens at the slot.
- rx_gearbox takes each popped byte into a register before the 8:16 shift, so the crossing path is one entry
  mux long; rx_framer's word and end toggles follow a cycle late to match.
- prbs7 counts a word's errors in a pipeline behind its check: the mismatches, their number, then the sum.
- vref_search's evaluator registers each bit's width as it judges it and counts it a cycle later, so the
  width and the fewest-references compare are not one path (−4.3 ns before the tree, once the above were
  mended).
- The register port's read data comes from a register a clk rise after the address: the read mux between
  the port's 3 ns input and output budgets missed by 1.3 ns before the tree.

The logic bench passes every case after each change (`python3 bench/logic.py --jobs 4`). Phase cycles move
by a few: centring 15,469, re-centring 3,277.

## Attempts at row setup_slack_slow

| Attempt | Change | Setup at the slow corner |
|---|---|---|
| 1 | the decision snapshot and its multicycle path, registered alignment and slot for rx_framer, the gearbox's byte register, the error-count pipeline, the reference evaluator's second stage, registered read data | −0.66 ns on 233 endpoints after the repair that follows global routing (the gearboxes' shift from the clk-domain alignment, the window search's enable from the min_width product, reg_rdata from reg_addr); the run was stopped there |
| 2 | each read entering gate_timer's pending at its slot, min_width and wrap_margin registered, the gearboxes' shift registered in clk2x, the read address registered | −0.32 ns on 41 endpoints after the repair that follows global routing: the reference evaluator's width compare into counted_wide, and the FIFOs' read pointers stepped on every DQ's ready in one clk2x cycle |

Attempt 2 is the logic that CI runs; its figure there is the row's. The paths left are the evaluator's
8:1 width mux with the subtraction from codes per UI and the compare, in one clk cycle, and the byte-wide
AND of the eight FIFOs' ready flags into each read pointer's step, in one clk2x cycle.
