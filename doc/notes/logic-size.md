# Logic: the byte within 15,000 cells

The stock flow on the byte's logic was still in detailed routing after 58 minutes (design review, DR-36),
with 39,513 sky130hd cells and 5,170 flops. The logic now keeps for each bit only what that bit needs of
its own (its codes, slip, offset, window edges, its receive path and its PRBS check), and the sweep engines,
the PRBS generator and the scan row are shared.

## Measurement

A plain Yosys mapping, flattened, at the typical Liberty (TMPDIR=/tmp, about 35 s):

    read_slang rtl/dapod_pkg.sv <the other rtl/*.sv> --top dapod_top
    synth -top dapod_top
    dfflibmap -liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    abc -liberty <same>
    stat -liberty <same>

Module figures are the same mapping with the module as top (N = 8). The flattened count moves by up to
about 300 cells with RTL changes that remove nothing (15,476 to 15,825 for taking a 41-bit clear out of
margin_scan; 14,552 to 14,716 for giving two registers their reset values), and the same RTL kept in
hierarchy maps about 5% smaller (15,069 against 15,835): ABC trades cell count for area. Small changes were
therefore judged on module runs and kept only where they gained more than that.

## Cell counts

| Module | Before | After |
|---|---|---|
| dapod_top, flattened | 38,522 cells, 5,161 flops | 14,716 cells, 2,977 flops (14,296 in hierarchy) |
| dapod_ctrl, with what it instantiates | 22,415 | 6,619 (1,164 flops) |
| read_centre | 2,109 a bit, 16,872 for eight | 2,712 for the byte (388 flops) |
| window_track | 382 in each read_centre and the reference search's rows | 130, the centring sweep's only |
| vref_search | 3,164 (eight window_track) | 1,588 (eight width_track of 103) |
| margin_scan | 779 (328 flops) | 82 (41 flops) |
| train_check | 1,158 a bit, 9,264 for eight | 281 a bit, 2,248 for eight |
| prbs7, in each train_check | 1,023 | 244 |
| train_queue (new) | | 141 for the byte |
| dapod_regs | 1,015 | 805 |
| rx_gearbox, tx_gearbox, dly_cal, zq_fsm, gate_timer, gate_train | 365 and 35 a bit, 309, 327, 139, 64 | unchanged |

## What is shared

- Centring. One decision engine (read_centre) that the bits take in turn: a sweep of one bit, its decision,
  the next bit. Each bit keeps its code, alignment, edges, wrap count and three flags (41 flops); its
  window width is right − left + 1 after every decision, so it is not kept.
- Re-centring. The bits in turn through the same engine, each probed at 34 points and decided after its
  last. A re-centring that loses an edge re-sweeps only the bits it lost.
- Reference search. Each bit counts its windows in points (width_track: widest whole pass window, first
  whole fail window, a pass run longer than one UI); after a row's last point one evaluator judges the bits
  in turn, one a cycle, within the next row's settling point. The row of references has its own small
  tracker.
- Word alignment. The receive paths already shift each word by the bit's slip and offset for rd_data, so
  the checkers compare those words and need no shifter: the sequencer has the receive paths frame at
  offset 0 in the phases that read and try offset k on train k in the word alignment (sixteen trains), each
  bit taking the first offset that matches.
- PRBS. x^7 + x^6 + 1 is primitive, so every DQ's DRAM generator runs DQ0's sequence a fixed number of
  steps ahead. One generator and one queue of train states for the byte (train_queue) follow DQ0's; each
  checker moves the queued state by its DQ's fixed phase, a constant 7 × 7 map, at a train's first word.
  The word count and first-word flag are the same on every bit (the FIFOs pop in step) and are kept once.
- Checks. A word's 0x55 and self-check verdicts are taken when it arrives and counted when the next word
  of its train comes, so each checker keeps one verdict bit and seven bits of the last word, not two words.
- Scan. One bit's row a request, shifted in as the points come.
- Registers written before they are read (queued states, the expected state, word history, the phase
  records) have no reset; a phase record reads 0 until its phase has run.

## What it costs in cycles

Logic bench, nominal case and retrim_traffic case, model (`python3 bench/logic.py --jobs 2`):

| Phase | Before | After | Time-out before, after |
|---|---|---|---|
| centring on 0x55 | 1,942 | 15,466 | 30,800, 30,800 |
| centring on PRBS | 1,942 | 15,466 | 30,800, 30,800 |
| word alignment | 22 | 202 | 256, 384 |
| reference search | 37,306 | 37,314 | 72,000, 72,000 |
| re-centring | 418 | 3,274 | 4,000, 6,600 |
| training, phases 1 to 7 | 42,663 | 69,899 | |
| a re-sweep after a lost edge | 1,942, every bit | 1,932 a lost bit | |

The centring phases now take what the architecture budgets for them (8 bits × 160 codes × 12). The word
alignment's budget is 16 offsets × 12 = 192 and the re-centring's 8 bits × 34 points × 12 = 3,264; the
re-centring no longer fits the architecture's 2,000. A maintenance that re-sweeps every bit can take up
to the sum of its phases' time-outs, about 38,000 cycles, so the drift bench now waits 40,000 for one. A
full margin map takes eight scan rows a reference code. The logic bench's runs took 76 s against 40 s
(build 86 s, 262 CPU s in all against 191) with two jobs; it has 63 cases against 60, every one passing.

## Drift run

The model bench at tt (`LANE_JOBS=2 signoff sim signoff/dapod.toml model --corner tt`: the model fitted to
block runs at tt, dly_stage extracted and the other blocks as schematics, then training by rtl/ and the drift
run of 208 maintenances), against the figures of the logic before as the README gives them:

| Figure | Before | After |
|---|---|---|
| strobe_margin, worst bit over the drift run | 0.297 UI (DQ1) | 0.304 UI (DQ0) |
| where it falls | step 201, 100 °C, VDD 1.71 V | step 201, 100 °C, VDD 1.71 V |
| wraps, maintenances with a fail flag | 3, 0 of 208 | 3, 0 of 208 |
| margin after training, PRBS errors | | 0.411 UI, 0 |
| model bench CPU | 586 s (three jobs) | 482 s (two jobs; drift run 98 s, Verilator build 40 s) |

The drift bench moves the temperature and supplies only between maintenances, so the longer re-centring
costs nothing in this run. In the field a re-centring now ends 33 µs after it starts (3,274 cycles) against
4 µs, and the last bit's probes are taken up to 29 µs after the first's.

## Attempts

1. All bits probed at once in the re-centring, decided bit by bit through the one engine (the first cut):
   20,009 cells. Each bit's probe code (an 11-bit adder and mux) cost 74 cells, and each kept its probe
   record (10 flops). Replaced by the bits in turn, which takes read_centre from 4,286 to 2,822 cells.
2. Advancing the expected PRBS state by the offset at a train's first word (a 7-bit window of the state's
   22-bit stream) in place of the checker's 16-bit shifter: the window cost 114 cells, as much as the
   shifter (prbs7 553 against 563). Replaced by the receive paths' own shift.
3. No reset on the reference search's counters and row tracker, and on width_track's counts: 1,797 against
   1,792 and 139 against 141, within the mapping's noise. The single-block form was kept.
4. The centring's point count (bits × 161) as shift-adds or a table in place of the multiply: 48 to 66
   fewer cells in dapod_ctrl, within the noise. The multiply was kept.
5. The phase records' flags applied once after the register mux instead of at each record: 14,908 against
   14,716 flattened, within the noise, and Icarus rejects the flag vector's mixed drivers. Not kept.

## Open

- raw_taken, raw_late and word_new_late in dapod_top's clk2x-to-clk section had no reader once the
  checkers took the aligned words; they were taken out when this logic joined the gapped-read framing,
  and a train now ends the cycle after its last word reaches the checkers.
- The stock flow was not run on this logic here; the 20-minute routing target is still to be measured.
- The training trace and the margin map plots (`make drift`, `make scan`) are from the logic before; they
  were not drawn again.
