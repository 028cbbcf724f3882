# Logic: register map and training phases

The byte logic (`rtl/dapod_top.sv`) is driven through a 32-bit register port on clk. A write to the control
register starts training, a maintenance, a margin-scan row or a traffic train; the status register shows
the sequencer's phase and, after a failure, the failing phase and bit. Addresses are word numbers. Read
data comes from a register, a clk rise after the address (the read mux does not fit between the port's
budgets at the slow corner, `doc/notes/logic-timing.md`).

| Address | Register | Fields |
|---|---|---|
| 0x00 | control (write) | 0 start training, 2 maintain now, 3 scan a row, 4 start the traffic train, 5 clear error counts, 6 restart the PRBS checkers from their seeds |
| 0x01 | interval | 19:0 clk cycles between maintenances, 31 periodic maintenance on |
| 0x02 | traffic | 0 write (else read), 2:1 pattern (0 0x55, 1 PRBS7, 2 stored data), 8:4 bursts in a train, 15:12 trains, 19:16 idle clk cycles between trains |
| 0x03 | scan | 6:0 reference code of the row, 10:8 bit |
| 0x10 | status | 0 done, 1 busy, 2 zq_fail, 3 train_fail, 4 timeout, 5 delay calibration failed, 6 delay calibration done, 11:8 failing phase, 14:12 failing bit, 19:16 phase now |
| 0x11 | codes | 6:0 reference, 13:8 delay trim, 21:16 pull-up, 29:24 pull-down |
| 0x12 | delay calibration | 8:0 codes per UI, 23:16 code at 1 UI, 31:24 code at 1.5 UI |
| 0x13 | gate | 5:0 gate slot (clk2x cycles after the command), 12:8 code delay (clk cycles), 22:16 narrowest bit width at the last reference row |
| 0x20 + bit | bit | 7:0 delay code, 8 slip, 11:9 word offset (strobe cycles), 12 centred from a fail window, 23:16 left edge, 31:24 right edge (edges clipped to the line) |
| 0x28 + bit | errors | 15:0 PRBS bit errors of traffic reads, 19:16 wraps |
| 0x30 + phase | cycles | 19:0 clk cycles the phase took last, counting while it runs; 0 until it has run |
| 0x40, 0x41 | scan row | pass map of the bit scanned at delay codes 0, 4 .. 160: 0x40 the first 32 points, 0x41 8:0 the last 9 |

| Phase | Number | Budget (clk cycles) | Time-out |
|---|---|---|---|
| delay calibration | 1 | (64 trims + 161 codes) × 17 | 7,650 |
| long ZQ | 2 | 448 | 896 |
| gate training | 3 | 64 slots × 40 | 5,120 |
| reference search | 4 | 74 references × 42 points × 12 | 72,000 |
| centring on 0x55 | 5 | 8 bits × 161 codes × 12, the bits in turn | 30,800 |
| centring on PRBS | 6 | 8 bits × 161 codes × 12, the bits in turn | 30,800 |
| word alignment | 7 | 16 offsets × 12, one a train | 384 |
| short ZQ | 8 | 64 | 128 |
| re-trim | 9 | two trim steps of 17 | 80 |
| re-centring | 10 | 8 bits × 34 points × 12, the bits in turn | 6,600 |
| margin scan row | 11 | 42 points × 12, one bit | 1,008 |

A traffic request issues its trains one after another, each of the bursts given (0 reads as one), with the
given number of idle clk cycles from one train's last read command to the next train's first. With no idle
cycle the trains join into one longer train, as the DRAM plays no preamble between them. A train waits while
four are in flight (the PRBS checkers and rd_data's traffic flags hold four), so short trains close together
can come further apart than asked: eight one-burst trains asked one cycle apart went out with gaps of up to
three cycles on the model. For example, 0x0001_2012 reads two PRBS bursts one idle clk cycle apart.

A re-centring that finds an edge moved past its probe span, or no window, goes on to the centring on PRBS
of the bits it lost and the word alignment (phases 6 and 7) before the maintenance ends, each with its own
time-out.

Time-outs are twice each phase's budget. The centring phases take the bits in turn through one decision
engine, as the architecture's budget of 8 bits × 160 codes × 12 assumes; the re-centring takes them in
turn too, and the word alignment tries one offset a train, so their budgets are restated here (note
"Logic: the byte within 15,000 cells"). The reference search reads a settling point before each row, so its
42 points a row come to 37,296 cycles against the architecture's estimate of about 36,000; each row is
judged bit by bit in the nine cycles after its last point, within the next row's settling point, so only
the last row's judging adds to the phase. Each point is a train
of eight back-to-back PRBS or 0x55 bursts (128 bits) and four idle cycles, in which the codes change.

In the phases that read, the receive paths frame the words at offset 0, and in the word alignment at the
offset being tried; the bit registers show the trained slip and offset, which the receive paths apply
between phases. A scan row covers one bit, so the byte's margin map takes eight rows a reference code.
