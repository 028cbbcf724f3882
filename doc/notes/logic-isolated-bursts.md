# Logic: an isolated read burst loses its first bit

The logic bench case `isolated_bursts` writes one burst of stored data to each DQ and reads it back as a
read of its own, eight times. It misses: 996 of 1024 bits come back right, and every wrong bit is bit 0 of a
burst on a DQ whose slip is set (all eight on the model's example parameters, `tests/cases/model_params_example.txt`,
run `python3 bench/logic.py`, model figures).

## Cause

A DQ samples with its delayed strobe, and the strobe insertion (dqs_rx and the line at code 0) is close to
one UI, 0.96 UI on the example parameters. The eye centre of every bit then lies 1.5 UI after the strobe
edge that launched it, so the rise slicer of strobe cycle j samples bit 2j + 1 and the slip pairs the fall
bit of cycle j with the rise bit of cycle j + 1. Bit 0 of a burst would need a strobe edge half a UI before
the first rising edge, and the read preamble is a plain low clock with no edge, so nothing samples it. The
aligned word's bit 0 is then the last sample of the previous burst, which is the idle DQ (a one).

Back-to-back reads have a continuous strobe, and there the last falling edge of one burst samples bit 0 of
the next, so every word after a train's first is whole. Training reads trains of eight bursts and checks
only whole words, and the PRBS traffic checks (`prbs_wrapped`, `reset_phase_*`, the drift cases) compare
every word after a train's first with no error.

## Status

The case stays in the bench as a listed miss. The logic cannot recover a bit that no edge sampled. Either
the DRAM side gives an edge before the first bit (a toggling preamble), or reads are issued as trains whose
first word is dropped, or the strobe path gets less than half a UI of insertion so that the unslipped eye is
in range. None of these is in the design yet.
