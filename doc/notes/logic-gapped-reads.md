# Logic: reads after a gap

A read can follow another after any number of idle clk cycles, and each read train is framed afresh from
its own preamble, whether the gate shut between the two or not. The receive tree and the model preset their
dividers once the delayed strobe has been quiet, and the logic finds each train's first byte by counting
bytes against the reads it issued. The gate's closing frames nothing. All figures here come from the model
on the example parameters (tests/cases/model_params_example.txt); no transistor run is part of this note.

## The rule

- The receive tree presets its dividers while the gate is shut and once the delayed strobe has been low for
  longer than a quiet time T_q (2.0 to 5.0 ns at every corner). Inside a burst the strobe is never low for
  more than 0.625 ns, and between two reads one idle clk cycle apart it is low for 9.4 ns, so the toggle's
  falling edge of every preamble ends the first group, as after a gate opening. Each train gives one
  preamble byte and then two bytes a burst.
- The model does the same with its parameter quiet_ps (3,870 ps, strobe_quiet's T_q at tt, unless the parameter file gives it). The
  reader refuses a value outside 1 to 14 UI, the strobe's low inside a burst and between reads one idle
  clock apart less a UI for the delay's change. After its last passing edge each burst waits quiet_ps, and
  if no later edge has come it presets the DQ's count and takes rx_clk low.
- rx_gearbox's FIFO pointers are reset by rst_n alone. The write side moves only on rx_clk rises, which the
  tree holds low while the gate is shut, so the FIFO drains on its own pointers.
- A train ends (train_end) when its last word has left the FIFO. Bytes still leave every DQ's FIFO in step.

## Design

| Block | Change |
|---|---|
| gate_timer | gives each read's slot (`slot`) to rx_framer; the gate opens at the trained slot for every read, stays open through seamless bursts and gaps of up to three idle cycles, and shuts 45 ns after the last slot; its closing toggle is gone |
| rx_framer (new, one for the byte) | each slot arms one burst; a slot one clk cycle after the one before continues its train, so an eight-entry queue holds one flag a burst that marks a train's last. A train's first byte goes to the history, then two bytes make a word, one word an armed burst, and the last burst's word flips `end_toggle` with `word_toggle`. Nothing is taken for a cycle after an end. Once the gate has been shut for three clk2x cycles, a byte that not every DQ holds is dropped (`flush`), and a train still armed with every FIFO empty ends short |
| rx_gearbox | FIFO and 8:16 only: pop, history and second from rx_framer, flush drops its own oldest byte; no gate input |
| dapod_top, clk2x to clk | `word_toggle` and `end_toggle` cross as the words did; train_end comes two clk cycles after the end is seen, one after train_check takes the last word. The traffic flag of rd_data is taken past a train that ends in the cycle of the next train's first word |
| dapod_ctrl | traffic of several trains with idle cycles between them (the traffic register's fields 15:12 and 19:16); with no idle cycle the later trains continue the first as one train. A train is issued while fewer than four are in flight (three before). A gate probe's slot is set with its first command |
| dapod_regs | the traffic register's trains and idle cycles |

The pause after an end keeps the next train's first word at least four clk2x cycles behind the last word
of the train before, so in clk the two words are at least two cycles apart and train_end falls between them
(rx_framer's own bench measures four at the closest).

A gate that shuts with a train short of bytes is a gate probe that opened too late or too early. Probes come
one at a time, 40 clk cycles apart, so the short end always comes before the next probe's gate opens. A probe
that closes mid-burst can leave the DQs with different byte counts, as each DQ's delay line holds its last
edges for a different time; the flush drops the odd bytes so that the next train starts in step.

## Cause

gate_timer held the gate open 35 ns after a burst, so with reads 10 to 30 ns apart it never shut, while the
dividers, the model's group count and rx_gearbox's framing were reset only while it was shut. The second
read's preamble toggle then added a falling edge inside a group, the words mixed the toggle's cycle with the
burst's, and the two reads ended as one train at the gate's closing (DR-32).

The traffic engine and the logic bench's gap check below, run on a copy with gate_timer, rx_gearbox, the
receive part of dapod_top and the model as they were (`python3 bench/logic.py --only nominal`, 140 CPU s):
at a gap of one clk cycle 64 of the 256 bits that came back were wrong and two of the four words were
missing, and from then on no traffic word came back, since the two reads had ended as one train and left
one train counted in flight for ever. `margin_scan` and `isolated_bursts` failed after it.

## Results

`LOGIC_JOBS=2 python3 bench/logic.py` (model, 97 cases, 0 failures, no listed miss, 216.7 CPU s: builds 126 s
and runs 42 s of wall time on two processes; 184.6 CPU s and 60 cases before the change):

| Case | Figure |
|---|---|
| `*_gaps` (19 cases: after training in each of the 15 runs that train, and again at the end of the four drift and jump runs and of the re-trim run) | two one-burst reads 0, 1, 2, 3, 4 and 5 idle clk cycles apart, of PRBS and of stored data, every bit of both against what the DRAM sent: 3,072 bits a case, 58,368 in all, 0 errors, 0 words missing |
| slips and offsets covered (slip/offset) | 1/0 in 13 cases, 0/0 and 1/0 in 5, 0/0, 1/0 and 0/1 in `wrap_drift_end_gaps`: every setting the bench trains |
| gate closings a pair of reads | 2 at gaps 0 to 3 (the gate stays open between the reads), 4 at gaps 4 and 5 |
| `train_series` (nominal) | four PRBS trains of two bursts 1, 2 and 3 idle cycles apart and eight of one burst one cycle apart, 4,096 bits, 0 errors; the two-burst trains went out at the gaps asked, the one-burst trains with gaps of up to three cycles, as a train waits while four are in flight |
| `gate_closing` (nominal) | gate slot 3; from the newest delayed strobe edge to a closing 25.1 ns at least, 5 ns asked; the last train in flight ended 22.5 ns after the closing at least, never with the gate open (29 ends) |
| `one_slot_a_read` (every run) | as many gate slots as read commands, for example 27,860 in the nominal run |
| `gate_before_toggle` | 152 preamble toggle edges after training, none with the gate shut |

The model bench on the same parameters (`python3 bench/model_flow.py --params
tests/cases/model_params_example.txt`, 69 CPU s) gives the same figures as before the change, among them a
least strobe margin of 0.399 UI over the drift run and no PRBS error.

The module tests (tests/test_rtl_modules.py) run the receive chain as dapod_top wires it, with bytes timed as
the tree gives them (tests/cases/rx_gearbox_tb.sv): a train of two bursts and one of one burst 0 to 5 idle
cycles apart at every shift of 0 to 2 on two DQs 700 ps apart, every word exact; a train that loses its
first bytes to a late gate (two on one DQ, three on the other) followed by a whole one; the gate shut 500 ps
after the last byte, before it has crossed, with the word still coming and the pointers kept (5, then 2,
never cleared); and an eleven-burst train of a known stream at five settings. A copy of rx_framer that goes
back to the history byte only after a short train, as framing by the gate did, fails the gaps of 1 to 3.
rx_framer's own bench (tests/cases/rx_framer_tb.sv) checks the end spacing, short ends, the flush, the
continuation and a stray byte. tests/test_model_sv.py reads the model's gapped bursts at gaps 0, 1, 2, 3 and 5 with
their bits, and rx_clk going low exactly quiet_ps after the last delayed falling edge, 3,870 ps by default
and 2,000 ps from the file; a value outside its range or garbled fails.

A plain Yosys mapping of rtl/ (read_slang, dapod_top flattened, the typical sky130hd Liberty, one process,
41 CPU s) gives 38,325 cells with 4,922 flops, against 38,522 cells and 4,905 flops before: rx_framer's
state replaces each DQ's framing flops, word toggle and gate-driven clears.

The planted slip fault (tests/faults/logic_swap_for_slip.patch, context moved to the new gearbox) still
fails the nominal run: `prbs_wrapped`, `nominal_gaps` and `isolated_bursts` (131 CPU s).

## Attempts

1. The first framer counted one burst a slot pulse, and the logic bench passed every case, but the gate
   trained to slot 0, 23 ns before the toggle's fall, where the gate shut only 10.5 ns after the last
   delayed edge. The sequencer set a gate probe's slot one clk cycle after the probe's first command, so
   gate_timer fired that command's slot at the previous probe's slot and again at its own whenever the
   previous slot came before the change (slot 0 in the run). The old gate only opened early; the framer armed a third burst, and the probe at
   slot 1 failed. The sequencer now sets the probe's slot with its first command, and the bench counts one
   slot a read in every run.
2. That slot was first a continuous assignment from the sequencer's issue count. Icarus (13.0) left it
   unknown after reset in the reset test (6 unknown bits of the gate register), which a small copy of the
   same assignment did not show; it is now a register set with the command, as the probe slot was before.

## Not done

The burst bench on transistors with two reads one idle cycle apart, which DR-32 also asks for, needs the
tree's quiet detector and was not run here. quiet_ps stays at its default until the model bench measures
the detector's quiet time at each corner. A setting of slip 1 and offset 1 (three bits of shift) would need
a strobe edge three UI before a train's first bit, which no preamble has; no case of the bench trains it.
