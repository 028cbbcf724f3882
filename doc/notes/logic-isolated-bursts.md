# Logic: an isolated read burst lost its first bit

The logic bench case `isolated_bursts` writes one burst of stored data to each DQ and reads it back as a
read of its own, eight times. With the one-clock read preamble it missed: 996 of 1024 bits came back right,
and every wrong bit was bit 0 of a burst on a DQ whose slip was set (all eight on the model's example
parameters, `tests/cases/model_params_example.txt`, run `python3 bench/logic.py`, model figures).

## Cause

A DQ samples with its delayed strobe, and the strobe insertion (dqs_rx and the line at code 0) is close to
one UI, 0.96 UI on the example parameters. The lowest whole pass window then has each strobe edge sample
the bit after the one it launched, so the rise slicer of strobe cycle j samples bit 2j + 1 and the slip
pairs the fall bit of cycle j with the rise bit of cycle j + 1. Bit 0 of a burst needs a strobe edge one UI
before the burst's first rising edge, and the one-clock preamble is a plain low clock with no edge, so
nothing sampled it. The aligned word's bit 0 was then the last sample of the previous burst, which is the
idle DQ (a one).

Back-to-back reads have a continuous strobe, and there the last falling edge of one burst samples bit 0 of
the next, so every word after a train's first was whole. Training checks only whole words, so training and
the PRBS traffic checks passed.

## Fix

The DRAM plays a two-clock read preamble with one toggle, and the receive path frames its words from it.

| UI from bit 0's rising strobe edge | −4 to −2 | −2 | −1 | 0 | 1 .. 15 | 16 |
|---|---|---|---|---|---|---|
| DQS_t (DQS_c the complement) | low, quiet | rises | falls | rises, bit 0 | edges of bits 1 .. 15 | released |

- Mode. The sequencer writes the DRAM's mode at the start of training, before any read: cmd_read and
  cmd_write together with the mode on cmd_pattern (bit 0 set: the two-clock preamble). The first data edge
  keeps its place, read latency and one clock after the command, so the preamble starts one clock before
  the read latency. A burst that continues the strobe of the one before has no preamble.
- Sampling. The toggle's falling edge, one UI before bit 0's edge, samples bit 0 of a slipped DQ. Its
  rising edge samples the idle DQ before the burst; that sample stays in the history, and only a DQ whose
  edges sample two bits on would take bit 0 from it.
- Framing. Each DQ's divide-by-four is preset while the gate is shut, so the toggle's falling edge ends the
  first group of four strobe cycles and the burst's eight cycles fill two whole groups after it. rx_gearbox
  takes that first byte after the gate opens into its history only, so raw words start at the burst's first
  cycle as before and the aligned word of a slipped DQ takes its bit 0 from the toggle's fall sample. The
  word framing, the 0x55 parity, read_centre and the word alignment are as before; only the history before
  a train's first word changed. The one-clock preamble is no longer a mode the logic supports; the model
  keeps it, with the divider cleared instead of preset, for its own unit test. Reads one to three idle clk
  cycles apart keep the gate open, so the divider is now also preset once the strobe has been quiet, and
  each train's first byte is found by counting bytes against the reads issued, not from the gate's opening
  (the note "Logic: reads after a gap").
- Gate. A gate probe passes only when every DQ returns both words, which now needs the toggle's falling
  edge to pass the gate. The last passing slot opens the gate less than one clk2x cycle (5 ns) before that
  edge, and the gate opens one slot earlier, 5 to 10 ns before it. That is 3.1 to 8.1 ns before the
  preamble starts, in the idle strobe, which dqs_rx reads low. The slots are 5 ns apart against a quiet
  clock of 1.25 ns, so the gate is not placed inside the quiet clock; what the receive path needs is the
  gate open, with the strobe low, before the toggle's rising edge.

## Result

`python3 bench/logic.py` on the example parameters (model): `isolated_bursts` 1024 of 1024 bits right,
`read_preamble` finds the DRAM in the two-clock mode after training, and `gate_before_toggle` counts every
toggle edge after training (108 in the nominal run) with none reaching a shut gate. The PRBS traffic checks
now compare a train's first word too (4,096 bits in `prbs_wrapped`, no error). Every other case of the
bench passes, and the case is no longer a listed miss. The planted slip fault (rx_gearbox swapping the
bits of a strobe cycle) still fails `prbs_wrapped` and `isolated_bursts`.

## Status on the transistor receive path

The first transistor deserialiser (des_tree) cleared its dividers while the gate was shut and gave a word
out only four strobe rising edges after its last bit, so the last word of an isolated burst stayed in the
tree. The tree now holds its dividers in the state where the toggle's falling edge ends the first group
and hands each word over at the falling edge that ends its group (doc/notes/rx-word-framing.md).
`make burst` reads an isolated burst and a two-burst gate probe whole on transistors at tt
(doc/notes/rx-burst-bench.md).
