# Lane measurement conventions

The lane measurements live in `tools/measure.py` (numpy only) and are tested by `tests/test_measure.py` against signals with known answers. Every function raises `MeasureError` (a `ValueError`) on missing, empty, garbled, NaN, too short or unsorted input rather than return a value.

## Functions

| Function | Returns | Convention |
|---|---|---|
| `read_wrdata(path, names)` | dict of arrays, plus `"time"` | File from `wrdata` with `wr_singlescale` and `wr_vecnames`; names as written in the `wrdata` command, matched without regard to case |
| `prbs7(count, seed=0x7F)` | list of 0/1, first sent first | x^7 + x^6 + 1; b[n] = b[n-7] xor b[n-6], seed bit 6 is b[-7], bit 0 is b[-1]; from 0x7F the first sixteen bits are 0000001000001100 |
| `crossings(time, value, level, direction)` | array of times | Linear interpolation; `rise`, `fall` or `both`; samples exactly at the level do not change state |
| `sample_bits(time, value, sample_times, threshold)` | list of 0/1 | 1 above the threshold; a value exactly at it is undecided and raises |
| `align_and_compare(sent, received, max_offset)` | (offset, errors, compared) | received[s + k] against sent[k] for all of sent; fewest errors, lowest offset on a tie |
| `eye_height(time, value, bit_start_times, bits, ui, width_ui=0.55)` | (height, centre_fraction) | Lowest one minus highest zero inside the window; best window position, steps of at most UI/100 with the UI centre on the grid; ties go to the position nearest the UI centre; negative when closed |
| `eye_width(time, value, bit_start_times, bits, ui, threshold)` | (width, centre_fraction) | Longest phase interval open on every bit, inside the UI (no wrap); (0.0, None) when closed |
| `skew(time, dq, dqs_t, dqs_c, dq_level, ui, t_start=None, t_end=None)` | (mean_ps, worst_ps) | DQS differential crossing nearest the centre of each bit that a DQ transition starts, minus that centre; positive when DQS is late; worst is the largest magnitude with its sign |
| `energy_per_bit(time, currents, voltages, t0, t1, bits)` | joules per bit | Trapezoid of sum(v * i) over [t0, t1]; currents positive when drawn from the supply, so an ngspice `i(vsupply)` is negated |

Time and `ui` are in seconds; `skew` reports picoseconds. The centre fraction is the window centre measured from the bit start, as a fraction of the UI.

## Test hazard

`pytest.approx` keeps an absolute tolerance of 1e-12 when only `rel` is given, so a comparison of picojoules or picoseconds in SI units passes with any error below 1e-12. A deliberately wrong energy integral (window ends not interpolated, 668 pJ against 681 pJ) passed that way; the energy tests now compare in picojoules with `abs=0`, and the other small-value tests give an explicit `abs`.
