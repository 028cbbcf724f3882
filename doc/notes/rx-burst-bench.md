# Receive path burst bench

`make burst` (bench/burst.py with bench/burst_tb.sp) reads bursts through the receive path alone at the codes that rtl/ trains on the model, and checks that every word arrives, the last one of each burst included. It runs at tt unless CORNER is given. All figures here come from schematic simulations (kit devices with junction areas and estimated wire loads), no extracted layout.

## Bench

The bench DRAM (bench/dram.sp: 34 ohm drive, 60 ps edges, 1.0 pF pins) drives DQ, DQS_T and DQS_C through three copies of the channel (channel/channel.sp) into pad_esd. Each pad carries the read termination as the slice holds its driver during a read: four pull-up legs on at the trained pull-up code (one pod_leg instance with m = 4) and the three write-only legs off. dqs_rx drives its byte load (dqs_load), the line (dly_line) at the trained code with dly_bias at the trained trim, and rx_dq with vref_ladder at the trained reference code.

Each read is one or more trains of 16-bit PRBS7 bursts, each train behind the two-clock preamble with one toggle and ending in the half-clock postamble, after which the DRAM releases DQS and DQ together. The gate opens and the receiver leaves reset in the middle of the first quiet clock as the pad sees it (the channel's flight delay, 1.09 ns, from its S21), and both close 3.5 ns after the last released strobe reaches the pad, so the gate stays open between trains, as the logic holds it when reads come one to three idle clk cycles apart.

| Read | Bursts | Bytes expected |
|---|---|---|
| isolated | 1 | 3: the preamble's byte and two burst bytes |
| probe (gate training's probe) | 2, back to back | 5: the preamble's byte and four burst bytes |
| gapped | 1, then 1 after one idle clk cycle (commands 20 ns apart), the PRBS7 sequence continued | 3 + 3: each burst's preamble byte and its two burst bytes |

The bytes are taken at each rx_clk rise while the gate is open, shared out to the trains at each train's toggle as the pad sees it, and formed into words train by train as rx_gearbox forms them (tools/measure.py, gearbox_words) at the trained slip and word offset of DQ0, so the second burst of the gapped read must be framed by its own toggle. The best of the sixteen alignments in the data, one for the whole read, is printed beside it. A read passes when every train's bytes arrive, no bit differs at the trained alignment, and the delayed strobe shows exactly the toggles' and the bursts' edges while the gate is open. The bench also prints the tree's margins in the read (as in the note on word framing), the time from the last word to the gate's closing, and the divider preset's timing (the note on the receive tree preset): when it asserts after the last falling edge and after the last word, and how early it releases before the divider's clock edge at each toggle's fall.

Codes come from training by rtl/ on the model at the corner (model_flow.bench_for_lane, as the lane trains, about 10 minutes on two cores). `make burst CODES=file` or `python3 bench/burst.py --codes file` takes them from a file of `name = value` lines instead; each run writes the codes it used to build/burst/CORNER/codes.txt in that form.

## Result at tt

`make burst CORNER=tt CODES=file JOBS=2` on the tree with the quiet detector, at the codes trained by rtl/ on the model at tt in the lane's CI run (pu_code 23, pd_code 30, vref_code 37, trim 32, delay_code 123, slip 0, offset 1):

| Figure | isolated | probe | gapped |
|---|---|---|---|
| bytes received / expected | 3 / 3 | 5 / 5 | 3 + 3 / 3 + 3 |
| bits compared, errors at the trained slip and offset | 16, 0 | 32, 0 | 32, 0 |
| slip and offset found in the data | 0, 1 | 0, 1 | 0, 1 |
| delayed strobe edges while the gate is open / expected | 18 / 18 | 34 / 34 | 36 / 36 |
| last word's rx_clk rise after the last delayed falling edge | 977 ps | 979 ps | 979 ps |
| gate closing after the last word | 1.66 ns | 1.66 ns | 1.66 ns |
| fall sample settled before the load / next rise sample after it | 265 / 294 ps | 266 / 294 ps | 265 / 294 ps |
| q0..q7 settled before / held after rx_clk rising | 285 / 2198 ps | 285 / 2146 ps | 285 / 2146 ps |
| divider preset after the first burst's last delayed falling edge / last word | | | 3.951 / 2.974 ns |
| preset released before the divider's clock edge at a toggle's fall | 478 ps | 478 ps | 476 ps |
| CPU | 71 s | 113 s | 129 s |

80 bits were compared, with no error; a short run proves no low error rate. The three runs took 313 CPU s and 200 s of wall time, two at a time. On the previous tree, whose dividers only `rst` reset, the gapped read returned 3 + 2 bytes and lost its second burst's 16 bits (a scratch copy of the previous commit with this bench).

## Earlier result at tt

`make burst` at tt on the tree before the quiet detector, trained codes pu_code 23, pd_code 30, vref_code 37, trim 25, delay_code 126 (DQ0), slip 0, offset 1:

| Figure | isolated | probe |
|---|---|---|
| bytes received / expected | 3 / 3 | 5 / 5 |
| bits compared, errors at the trained slip and offset | 16, 0 | 32, 0 |
| slip and offset found in the data | 0, 1 | 0, 1 |
| delayed strobe edges while the gate is open / expected | 18 / 18 | 34 / 34 |
| gate open before the toggle's first edge at the pad | 1.09 UI | 1.09 UI |
| last word's rx_clk rise after the last delayed falling edge | 983 ps | 985 ps |
| gate closing after the last word | 1.58 ns | 1.58 ns |
| fall sample settled before the load / next rise sample after it | 264 / 287 ps | 265 / 287 ps |
| q0..q7 settled before / held after rx_clk rising | 313 / 2202 ps | 285 / 2147 ps |
| rx_clk low after the gate shuts | yes | yes |
| CPU | 242 s | 340 s |

48 bits were compared, with no error; a short run proves no low error rate. The released strobe gave no edge through dqs_rx while the gate was open. The two runs ran side by side; with training the whole `make burst` took 1,534 CPU s and 963 s of wall time.

The two transistor runs took 582 CPU s together (472 s in an earlier run with the gate closing 0.5 ns sooner, on a less loaded machine), against the 5 CPU minutes planned for them. A run evaluates about 3,300 kit devices at about 11 ms of device load per Newton iteration and 3.4 iterations a time point; its operating point needs dynamic gmin stepping (about 1,750 iterations, 20 s). Driving the legs directly instead of through pod_driver (four instances and the predrive a pad) and shortening the idle time before the preamble and after the train brought the isolated run from 258 to 184 s. The vref ladder and the three write-only legs of each pad cost about 17% and 12% of the device load (runs with an ideal VREF and without the off legs, for the count only); both are part of the read path's load and stay.

## Transistor row of the margin scan

`make scan` runs the model bench with the logic's margin scan at the corner (tt unless CORNER is given), prints the byte's map and draws it into doc/plots/margin_map.png, then reads one isolated 16-bit burst through the receive path alone at every fourth delay code (0, 4 .. 160) at the trained reference, pull-up code and trim, JOBS runs side by side (nproc unless given). A point passes when every byte arrives and the burst is whole at one of the sixteen alignments, as the logic's scan judges a point by the PRBS self-check without an alignment. The row is compared with DQ0's row of the model's scan at the same reference code.

`make scan CORNER=tt JOBS=4`, reference code 37 (trained on the model at tt), 16 bits a point:

| Delay code | 0 to 56 | 60 | 64 to 156 | 160 |
|---|---|---|---|---|
| transistors (schematic) | pass, slip 1, offset 0 | fail (1 error) | pass, slip 0, offset 1 | fail (2 errors) |
| model, DQ0 | pass | pass | fail at 68, 72 and 76, else pass | pass |

36 of the 41 points agree. Both rows have one fail window inside the range, where the sampling instant crosses a bit boundary and the alignment moves from slip 1, offset 0 to slip 0, offset 1, but the transistors cross it at code 60 and the model at code 68 to 76. So at the same code the transistor strobe path samples about 12 codes (about 70 ps at 106 codes per UI) later than the model at tt, and the transistors meet the next boundary at code 160, inside the range, where the model meets it past code 160. This is the difference that the review of the trained slice found between the lane and the model (the strobe path's settling in a train and its slower edges through channel and pad), seen here on the receive path alone. The model's fail window is three points wide against one on transistors: the model carries slicer offset, noise and aperture, and the transistor runs have none (nominal devices, no noise source). DQ0's trained code, 126, lies 16 codes (about 0.15 UI) later than the middle of the transistors' pass window (codes 64 to 156), 30 codes from its last passing point. A 16-bit burst a point proves no low error rate.

The row took 8,491 CPU s (191 to 231 s a point), and the whole `make scan` 9,452 CPU s and 56 minutes of wall time with JOBS=4.
