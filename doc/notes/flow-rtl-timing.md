# Logic timing after the flow: paths the RTL leaves too long

The flow routes the logic cleanly (flow-trials.md), but the routed design misses setup at the slow corner
(ss_100C_1v60, 5% derate). The paths below are from bench/flow.py's slow session and an OpenSTA report of
every failing endpoint on the same routed design and parasitics (trials 3 and 4 of flow-trials.md, the
logic as it was before the size cut, N = 2 and 4; the logic after the cut follows below). The fast corner meets setup and both corners meet
hold. None of these is a constraint or flow setting: each is logic that does not fit its clock period.

## Failing paths

| Family | Domain | Worst slack, N = 2 / 4 | Endpoints, N = 4 | Path |
|---|---|---|---|---|
| Reference row minimum (vref_search) | clk | −2.9 / −8.6 ns | 6 | each bit's window width, then a chain of minimum comparisons across the bits, in one clk cycle; grows with N |
| Read centring (read_centre, window_track) | clk | −3.6 / −5.4 ns | about 200 | alignment, wraps, edges, width and code, each decided from the window search in one cycle |
| Error count (train_check) | clk | −4.6 / −4.9 ns | 64 | slip and offset select the aligned word, compare with the PRBS word, count the errors and add them, saturating, to the 16-bit count in one cycle (about 14 ns at ss) |
| Reference search rows | clk | −3.5 / −5.0 ns | about 40 | widest window start, end and width across a row |
| Register read (dapod_regs) | clk | −1.3 / −2.3 ns | 32 | reg_addr through the read multiplexer to reg_rdata, against the port's 3 ns output budget |
| Word shift into clk2x (rx_gearbox) | clk to clk2x | −1.2 / −2.9 ns | 64 | slip and offset (clk) compute the shift `16 − {offset, slip}` that selects aligned_word in the next clk2x cycle |
| Gate timing (gate_timer) | clk to clk2x | −1.5 / −2.4 ns | 6 | the sequencer's state selects open_slot, which picks one of 64 pending bits for hold, gate and close_toggle within 5 ns |
| FIFO pop (rx_gearbox, dapod_top) | clk2x | met / −1.4 ns | about 120 | every DQ's ready (read pointer against the synchronised write pointer) is ANDed into pop, which steps each read pointer and selects each entry in the same cycle; grows with N |
| FIFO entry to the aligned word | rx_clk to clk2x | +0.11 / −0.50 ns | 3 | the entry read mux and the shifter within the one clk2x period that bounds the crossing |

## After the size cut

The logic cut to about 15,000 cells (trial 5 of flow-trials.md, N = 8) misses setup at the slow corner by
13.3 ns on 974 endpoints. The shared centring engine is the worst: ctrl.select picks the bit in turn, its
state is multiplexed into the decision and the result written back to that bit's left_edge, right_edge,
code, offset, slip and wraps in one clk cycle (21.5 ns of logic at ss). The reference search's fewest and
fail_bit follow at −8.5 ns, the error count (now 128 endpoints) at −7.5 ns and wide_rows at −6.1 ns. The
clk2x paths above stay as they were (aligned_word −3.0 ns, gate_timer −2.6 ns, the FIFO pop −1.0 ns), and
reg_rdata misses by 3.1 ns. Registering the selected bit's state when the engine takes a bit, before the
decision, is the fix for the engine.

In trial 2, with placement not timing-driven, the reset also missed recovery at the clk2x registers by
2.2 ns: rst_n is released on clk and must reach every clk2x register by the next clk2x edge, 5 ns later,
through a tree of about 2,600 loads. Timing-driven placement and the repair after the tree met it in trials
3 and 4 (+1.0 and +0.3 ns), with little to spare at N = 4.

## Fixes for the RTL

- Register what a decision needs one cycle before it is taken, or split the decision over two cycles where
  the sequencer has the time: the row minimum and the reference rows one bit a cycle, read_centre's
  decision after a registered window summary.
- train_check: register the aligned word and the error count of each word before the add.
- rx_gearbox: hold the shift amount in a clk2x register, loaded while the gate is shut.
- gate_timer: register open_slot's one-hot select in clk2x.
- dapod_regs: register reg_rdata (a read returns a cycle later), or the controller gives the read port a
  cycle.
- FIFO pop: register pop (or each DQ's ready) in clk2x, so that no pointer steps on a byte-wide
  comparison made in the same cycle.
- Reset: a reset synchroniser for the clk2x domain would make its recovery local instead of a 5 ns path
  from the controller.

A multicycle or false path on any of these would need its own proof from the RTL, and none is set.
