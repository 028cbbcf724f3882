# Lane: the read as one train with a postamble, compared at the trained alignment

The lane's read run now plays what the logic's PRBS traffic sees on the bus: one train of eight
back-to-back 16-bit bursts behind one two-clock preamble, with a continuous strobe, ending in a
half-clock postamble after which the DRAM releases its pins. The received bytes go through an emulation
of rx_gearbox at the slip and word offset that the logic trained on the model at the same corner, and
the aligned words are compared with the bits the DRAM sent.

## What the DRAM drives

| UI from bit 0's rising strobe edge | −4 to −2 | −2 | −1 | 0 to 127 | 127 to 128 | from 128 |
|---|---|---|---|---|---|---|
| DQS_t (DQS_c the complement) | low, quiet clock | rises | falls | one edge a bit, rising on even bits | low, postamble | released |
| DQ | undriven (VDDQ through our termination) | undriven | driven high | bits 0 to 127 | bit 127 | released |

Bits 0 to 126 are the 127 bits written (or, when the DRAM stored other bits, the bits it stored). Bit 127
ends the eighth burst and is the 128th bit of the same PRBS7 sequence, which is bit 0 again since the
period is 127. It is sent but not compared, so the lane still checks 127 written and 127 read bits.
Once released, both strobe pins settle at VDDQ through our termination, which dqs_rx reads low, so no
strobe edge follows the data. The six flush cycles that the strobe used to toggle after the data, and
the four SYNC bits before it, are gone.

The gate opens in the quiet clock as the pad sees it (the channel's 1.09 ns flight after the DRAM, half
a clock before the toggle's rise), and rx_rst falls at the same moment, as the logic holds the dividers
and the FIFO pointers reset while the gate is shut.

## How the read is compared

At each rx_clk rise after the reset's release the lane samples q0 to q7, which gives the bytes in the
order the tree hands them over. The first byte holds the preamble toggle's two samples and goes into
the history only; the bytes after it pair into raw words. As in rx_gearbox, the stream is eight ones
(the reset value), then every byte in order, q0 first, and aligned word n takes the 16 bits that start
2 × offset + slip bits before raw word n. Bit k of the train is compared with bit k mod 16 of aligned
word k div 16. A bit that no word holds, such as a last word left in the tree, counts as an error and
is printed as missing.

The lane also tries all sixteen slip and offset settings on the same bytes and prints the one with the
fewest errors beside the trained one. The strobe insertion no longer sets where the comparison starts.

| Figure | Meaning |
|---|---|
| read_errors, read_bits, read_bits_missing | errors at the trained slip and offset, bits compared, bits no word held |
| read_slip_trained, read_offset_trained | DQ0's slip and word offset from training on the model |
| read_slip_found, read_offset_found, read_found_errors | the setting with the fewest errors, lowest first on a tie |
| read_bytes | bytes handed over after the reset's release (17 for a whole train) |
| read_gate_before_toggle_ui | from the gate opening to the toggle's rise at the pad |

The eye, sample phase, reference and the comparison with the model are taken over the 127 compared bits
from the strobe crossings at the pad, as before. lane.bit_errors is the write errors plus read_errors.

## Tests

tests/test_lane.py checks the read plan (eight bursts, the preamble's edges, one edge a bit, the last
falling edge, the release of strobe and DQ one UI later with no edge after it, the gate in the quiet
clock with the reset released with it), the gearbox emulation against a stream worked by hand and
against rx_gearbox itself in Icarus at all sixteen settings, the search for the best setting with the
best low and high, and the whole read measurement on a waveform built by hand for slips 0 and 1 and
offset 1, a wrong trained setting, a last word left in the tree, too few strobe edges, no rx_clk and a
garbled tree output.

## Runs

`python3 bench/lane.py --corner tt`, then `--corner ss`, on the receive tree that hands each word over
at the falling edge ending its group (schematic netlists with estimated wire loads), in the project
tree, one after the other, beside other simulations on the same 8-core machine (load average 4 to 13).

| Figure | tt | ss |
|---|---|---|
| Codes trained on the model: pull-up, pull-down, reference, trim, delay | 23, 30, 37, 25, 126 | 38, 54, 37, 47, 103 |
| Slip and word offset: trained on the model | 0 and 1 | 0 and 1 |
| Slip and word offset with the fewest errors in the transistor data | 0 and 1 | 0 and 1 |
| Bytes handed over after the reset's release | 17 | 17 |
| PRBS7 bits compared (written and read), errors at the trained alignment | 254, 0 | 254, 0 |
| Bits not received | 0 | 0 |
| Read eye over 0.55 UI: model, transistors, error | 428.8, 421.0 mV, 1.9% | 405.4, 397.8 mV, 1.9% |
| Sampling margin: model, transistors, error | 0.467, 0.389 UI, 20.004% | 0.448, 0.371 UI, 20.5% |
| Sample phase after the pad crossing: model, transistors | 0.471, 0.593 UI | 0.451, 0.610 UI |
| Transistor sample against the read eye's centre | 0.015 UI late | 0.031 UI late |
| Gate opening before the toggle's rise at the pad | 1.09 UI | 1.09 UI |
| Write: errors, eye, energy | 0, 368.8 mV, 10.4 pJ/bit | 0, 328.7 mV, 9.9 pJ/bit |
| UI simulated (write, read), CPU seconds per UI | 298, 10.05 | 298, 7.87 |
| Write run: CPU, wall | 1,405 s, 1,406 s | 1,025 s, 1,027 s |
| Read run: CPU, wall | 1,596 s, 1,598 s | 1,324 s, 1,328 s |
| Model bench inside the lane: CPU, wall | 879 s, 576 s | 995 s, 717 s |
| Whole lane, wall | about 37 minutes | about 34 minutes |

254 bits were compared at each corner with no error; a short run proves no low error rate.

In both read waveforms the slicer clock rose 65 times (the toggle and the train's 64 rising edges) and
stopped with the train, and rx_clk rose 17 times, the last 2.50 ns (tt) and 2.74 ns (ss) after the
train's last falling crossing at the pad, 0.99 and 0.74 ns before the run's end. After the release the
strobe's difference at the pad rings up to +80 mV (tt) and +77.5 mV (ss) about 2.2 ns after the last
falling crossing, above zero for about 570 ps, and crosses zero four times. The slicer clock stayed at
0 V through it, so dqs_rx's built-in offset held; its margin against that pulse was not measured. The
lane counts only the train's crossings at the pad.

The read eye at tt is 8 mV lower than the 428.7 mV of the run before on the same codes, and the eye
error rose from 0.02% to 1.9% (0.04% to 1.9% at ss against the last CI run). Bit 0 sets it: it is the
first zero after the idle DQ's long run of ones, and at tt its highest level in the window is 13 mV
above that of any other zero. Without bits 0 to 7 the same waveforms give 435 mV (tt) and 411 mV (ss).
The four SYNC bits used to stand between the idle and the compared bits. The model's waveform starts
the bits after only eight ones.

The sampling margin errors, 20.004% at tt and 20.5% at ss, miss row margin_agreement's 20% as the
runs on the line with the master's replica did (tt 20.1% standalone and 18.9% in CI, ss 20.6% in CI),
on the same trained codes. The design review puts the cause in the model's strobe path, which is timed
on four-edge bursts rather than on read trains (DR-28); the read train does not change it.

CPU per simulated UI was 10.05 s at tt and 7.87 s at ss against the 8 s budget, where the last CI run
took 7.3 and 6.6 s on the old tree. The tree does not account for it: the tt read deck of this run, cut
to 25 ns and run with `rusage all` side by side with the same deck on the old des_tree and div2, took
3,958 time points in both, 13,580 against 13,569 transient iterations and 371 s against 380 s of
analysis. The write deck did not change apart from the tree, whose gate is shut during the write, and
the write alone took 9.1 s per UI at tt, so the rise is most likely the machine's load during these
runs. No run on a quiet machine separated it.
