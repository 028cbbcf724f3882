# Lane: the read split into chunks

`python3 bench/lane.py --split` reads the train as four runs side by side, as the architecture allows: each
compares 32 bits (the last 31) and is started 16 UI early behind its own two-clock preamble, in whole
16-bit bursts, and each ends in the half-clock postamble with no strobe edge after the data. The first
chunk keeps the idle strobe before its preamble and the last ends the train with bit 127. Without the
option the read is one train, as before.

| Chunk | Train bits driven | Compared | Idle strobe before the preamble | Simulated |
|---|---|---|---|---|
| 1 | 0 to 31 | 0 to 31 | 3 ns after the 1 ns turn | 30.5 ns |
| 2 | 16 to 63 | 32 to 63 | the 1 ns turn | 37.5 ns |
| 3 | 48 to 95 | 64 to 95 | the 1 ns turn | 37.5 ns |
| 4 | 80 to 127 | 96 to 126 | the 1 ns turn | 37.5 ns |

Each chunk's bytes are formed into words at the trained slip and offset and compared from its first
compared bit on. The eye, the margins and the reference are measured over the compared bits of all chunks
laid end to end on one time axis, the insertion is the median over every chunk's edges past its first,
and the read energy is summed over the chunks' compared bits.

## Run at tt

The read alone, split and whole, at the codes of the last CI lane at tt (schematic netlists with estimated
wire loads, the decks of lane-cost-measured.md), the split chunks one after another:

| Figure | One train | Split | Difference |
|---|---|---|---|
| Bits compared, errors, bits not received | 127, 0, 0 | 127, 0, 0 | |
| Slip and offset found in the data | 0, 1 | 0, 1 | |
| Read eye over 0.55 UI | 421.65 mV | 421.65 mV | 0.00 mV |
| Strobe insertion, rise and fall | 1550.28, 1570.25 ps | 1548.14, 1568.71 ps | -2.1, -1.5 ps |
| Sample phase, rise and fall slicer | 0.4805, 0.5124 UI | 0.4770, 0.5099 UI | -0.0035, -0.0025 UI |
| Sampling margin (transistors), rise and fall | 0.4540, 0.4655 UI | 0.4506, 0.4706 UI | -0.0034, +0.0051 UI |
| Reference at the slicer | 836.82 mV | 836.77 mV | -0.05 mV |
| Read energy | 15.10 pJ/bit | 15.01 pJ/bit | -0.6% |
| Time points, iterations | 10,031, 38,615 | 15,772, 59,409 | +57%, +54% |
| CPU, wall of the longest run | 813 s, 824 s | 1,287 s, 363 s | +58%, -56% |

The split read agrees with the one train within 2.5 ps of insertion, 0.006 UI of phase and margin,
0.1 mV of eye and 1% of energy. The insertion is lower because the strobe path's delay still creeps up
through a long train: 1546.2 ps over the first eight rising edges of the one train and 1550.7 ps after
forty, while a chunk's compared edges come 9 to 24 edges after its preamble (1549.0 ps).

## Why the lane reads one train

The split costs 58% more read CPU for the lead, preamble, postamble and tail of every chunk, and it does
not shorten the lane: the write, which runs beside the read, is the longer run (90.3 ns against 90.5 ns,
about the same CPU), and a write split the same way would cost as much again. Under CI, where the three
lanes run beside the other benches on eight cores, the extra CPU lengthens the run about as much as the
shorter read would save. The lane and bench `lane` therefore read one train, and `--split` is there for a
machine with cores to spare.
