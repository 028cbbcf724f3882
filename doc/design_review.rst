Design review
=============

The slice plan was reviewed before design work by working concrete cases through it, at the worst
corner, with real loads, and by recomputing its budgets. Each row below is a fault that a case
showed, the fix that the plan now carries, and the run that covers it. A row whose part is not built
yet says so in the last column, and its run is on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - Strobe insertion (0.7 UI at tt, up to 1.1 UI at ss) decides which bit a slicer sees, so bit
       parity keyed to the delay code reads 0x55 as 0xAA and rejects the best window.
     - serious
     - Parity is taken from the data, and the insertion is in the timing budget.
     - Lane at tt, ss and ff: the code search assumes no parity; the lane prints the bit offset
       found in the data beside the one that the measured strobe insertion predicts, and counts
       errors at the predicted one. Logic bench: parity from the data (case parity_change); model
       training at tt, ss and ff in bench model.
   * - DR-02
     - A one-UI wrap handled as an even/odd swap leaves every odd bit two places old; 64 of 254
       PRBS7 bits fail.
     - serious
     - rx_gearbox pairs the fall bit of cycle j with the rise bit of cycle j+1 (one-bit slip).
     - Logic bench, case prbs_wrapped (8 of 8 bits slipped, 3,584 PRBS bits, 0 errors); the fault
       logic_swap_for_slip makes the bench fail.
   * - DR-03
     - Dividers released at random strobe phases start a strobe cycle apart; 0x55 hides it and
       PRBS shows about 50% errors.
     - serious
     - Word alignment on PRBS over all sixteen offsets; dividers reset only while the gate is
       shut.
     - Lane at every corner holds div2 in reset until the gate opens. Logic bench, cases
       reset_phase_1 to reset_phase_3 (reset released at fixed-seed random strobe phases).
   * - DR-04
     - The write strobe skipped the 2:1 stage, so DQS led the DQ centre by the mux delay.
     - moderate
     - DQS leaves through its own ser_mux2, predrive and legs.
     - Lane: DQ-DQS skew and write eye at the DRAM pin.
   * - DR-05
     - dqs_rx characterised with one line as its load understates the byte's delay and duty
       error.
     - moderate
     - The slice loads dqs_rx with seven dummy first stages and the trunk wire.
     - Lane and delay bench, both with dqs_load on the receiver output.
   * - DR-06
     - 1.25 UI of range at ff clips the read window for 55% of strobe phases.
     - serious
     - Range of at least 2 UI at ff (160 codes), and training never centres a clipped window.
     - Superseded by DR-17: range 0.98 to 1.04 UI at the lock. Logic bench: cases
       window_clipped_low and window_clipped_high (never centres a clipped window).
   * - DR-07
     - Drift pushed trained codes below code 0.
     - serious
     - Re-centring wraps in both directions, the slip toggling in the same update.
     - Logic bench, cases wrap_drift, wrap_low_end and wrap_high_end; drift run in bench model.
   * - DR-08
     - A failed phase ended in done, and centring from first to last pass landed in the wrong eye.
     - serious
     - A phase needs a whole window of at least 0.3 UI (or eight reference codes), else it keeps
       the old codes and sets train_fail with phase and bit.
     - Logic bench, cases window_empty (an open DQ: train_fail with phase and bit, codes kept),
       window_split, window_clipped_low and window_clipped_high.
   * - DR-09
     - The drift run left the characterised range of the model.
     - serious
     - The model bench characterises at 0 and 100 °C and at the nominal and low supply, and
       fails outside that grid.
     - Bench model fits at 0 and 100 °C and at the nominal and low supply of the corner; the
       model and its Python reader fail outside that grid (tests/test_model.py).
   * - DR-10
     - An idle strobe at the write-to-read turn makes dqs_rx dither and toggles div2.
     - serious
     - dqs_rx has a built-in offset so an idle strobe reads low, a gate opened in the preamble,
       and div2 and the FIFO pointer stay reset while it is shut.
     - Lane read at tt, ss and ff starts with the strobe undriven before the preamble.
   * - DR-11
     - A plain CMOS strobe path moves 1.5% per 1% of supply, 0.16 UI for a 5% step.
     - serious
     - dly_bias makes the starving current proportional to VDD; the strobe path must move at most
       0.5%/%.
     - Superseded by DR-18. The delay bench prints the supply split; the second cut still moves
       1.19 to 1.63 %/%, and the drift run shows the sample moving 53 ps (tt) and 71 ps (ss) at
       the 5% core step.
   * - DR-12
     - ZQ pull-down error reached 10 to 15%.
     - serious
     - 6-bit trim, a half-step finger during the search, one comparator for both searches.
     - zq bench at tt, ss and ff and ten mismatch samples: ron_pu and ron_pd 33.9 to 34.8 ohm;
       logic bench case zq_open (zq_fail set, codes kept).
   * - DR-13
     - 1.25 UI of range cannot find the codes per UI at ff.
     - serious
     - As DR-06.
     - Superseded by DR-19 and DR-24: codes per UI = 2 × (c1.5 − c1.0) from dly_cal.
   * - DR-14
     - Reference search over its time-out on a good part.
     - serious
     - Budget of reference codes times delay points times (flush plus compared words); time-out at
       twice that.
     - Logic bench prints each phase's cycles against its time-out (reference search 37,306 of
       72,000).
   * - DR-15
     - Top reference tap at 92.45%, under the 92.5% row.
     - serious
     - Ends at 44.7 and 92.8%, 73 steps of 0.659%.
     - vref bench at both VDDQ limits; end taps at tt in the README.
   * - DR-16
     - CI cost undercounted.
     - moderate
     - Plan states about 150 CPU minutes; a slicer run is capped at 30 CPU seconds.
     - CI duration in the README's results table.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The first read bits are never sampled: the strobe insertion at ss outlasts bit 0, and a
       repeating PRBS aligned at any offset still passes.
     - serious
     - The bench DRAM toggles DQS for two full cycles before the first data bit, the gate opens
       before them and their samples are discarded, and the lane compares one non-repeating
       127-bit burst from its first bit.
     - Lane read at tt, ss and ff in CI: the read burst is compared from its first bit at the
       offset that the measured strobe insertion predicts.
   * - SR-2
     - The last word of a read burst is stranded when the strobe stops, and a reset at gate close
       can drop it.
     - serious
     - The bench DRAM follows each burst with flush cycles of DQS; the gate and div2 reset are
       released only after the last word is out.
     - Lane read (flush cycles, whole burst compared). Logic bench case isolated_bursts: all 16 bits
       of each isolated burst, with the DRAM in its two-clock read preamble with one toggle
       (doc/notes/logic-isolated-bursts.md). The transistor des_tree still frames words another way
       than the model (listed in signoff/pending).
   * - SR-3
     - A fully loaded delay stage cannot finish its swing at 800 MHz at ss, so the first edge
       after idle is later than the rest.
     - serious
     - Units are spread across the stages (unit n in stage n mod 8), and the delay bench measures
       first and later edges of bursts from idle.
     - Delay bench first-edge error; dly_line ordering; dly_decode in rtl/. The second cut
       passes every code at every corner, but its first-edge error is 15 to 45 ps against 10 ps,
       so the case stays open.
   * - SR-4
     - Re-centring loses an eye edge before the centre-based wrap triggers.
     - serious
     - Wrap when either tracked edge comes within 0.05 UI of a line end.
     - Superseded by DR-24 (wrap on the sampling point within 0.1 UI of an end): logic bench
       cases wrap_low_end, wrap_high_end and wrap_drift.
   * - SR-5
     - The widest window can sit far up the line, spending the drift budget.
     - serious
     - Take the lowest-code whole window that meets the minimum width.
     - Lane code search takes the lowest such code; logic bench case later_window_wider.

Review of the first lane
------------------------

The first transistor lane was read as netlists, benches and waveforms, with added strobe-path runs
at tt. DR-17 replaces the fix of DR-06 and DR-13. DR-22 to DR-26 came from one more reading of the
revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - Two UI of range at ff is about four at ss, which a loaded stage cannot swing within half a
       strobe period: pulses swallowed above code 44 at ss, 214 ps first-edge error, 34 ps steps.
     - serious
     - dly_master, a copy of the line with every unit on, held at one clock period by dly_cal's
       search of a 6-bit bias trim.
     - Delay bench (bench delay): dly_cal locks the transistor master from trim 63, and again
       from trim 0 and 32 to the same trim, then measures every code from 0 to 160: no swallowed
       pulse at tt, ss or ff, largest step 5.0 ps at ss. First-edge error 15 to 45 ps against
       10 ps (listed in signoff/pending).
   * - DR-18
     - The line moved 1.35 to 1.8 %/% with its supply, and 1.0 to 1.5 %/% with its bias current
       held, so its switches and not its starving devices set the current.
     - serious
     - A starved stage (at least 0.8% of delay per 1% of bias current), the reference chosen from
       the measured split, a re-trim with each short ZQ.
     - Stage bench and the delay bench's supply split at tt, ss and ff; drift run on the model.
       Still open: the stage gives 0.40 to 0.66% of delay per 1% of current, and the strobe path
       1.19 to 1.63 %/% (listed in signoff/pending).
   * - DR-19
     - With about 1.6 UI of range, a fifth of the strobe phases leave no whole pass window, and
       the logic cannot find a UI in codes.
     - serious
     - dly_cal measures the codes per UI on the master; read_centre falls back to the whole fail
       window.
     - Logic bench: a bit with only a whole fail window (case fail_window_only), codes per UI from
       dly_cal. Model training at tt and ss.
   * - DR-20
     - The lane cost 25.5 CPU seconds per simulated UI; the ss read crawled and the ff read did not
       start.
     - serious
     - The pads on the kit's ESD diode variants, identical legs and the dummy stages as instances
       with m, an integration method that starts at every corner. The delay-free channel fit is
       not built; the RLGC ladder is kept.
     - The lane prints CPU seconds per simulated UI and each run's CPU and wall time at every
       corner: 7.3, 6.6 and 8.3 at tt, ss and ff on the second-cut line (5.3, 4.8 and 6.2 on the
       first), and the ff read starts under trap with KLU. ff is over the budget (listed in
       signoff/pending).
   * - DR-21
     - The lane's sample point came from the delay bench and a fixed clock tail per corner, 0.10 UI
       after the eye's centre at tt.
     - moderate
     - The lane takes its codes from training by the RTL on the model.
     - Built: bench lane runs the model bench first and takes DQ0's codes from the training by
       rtl/ at the corner; it searches none of its own and prints the model against the transistors
       (lane.eye_error_pct, lane.margin_error_pct). Runs of bench/lane.py at tt and ss: 0 errors in
       254 bits, sample 0.09 and 0.00 UI before the read eye's centre, margin error 6.2 and 10.7%
       (doc/notes/lane-trained-codes.md). Not run at ff, where training on the model stops in the
       delay calibration.
   * - DR-22
     - A quarter-UI stage raises the fixed load k to 65 to 110 units, so the range falls to 1.2 to
       1.4 UI.
     - serious
     - Size the stage at the master's current at ss first; range at least 1.3 UI (k ≤ 85),
       insertion at most 0.75 ns at ss.
     - Stage bench at tt, ss and ff with 3.3 um units: k 69 to 81. With the master sampling
       through a replica of its own overhead, the delay bench gives 1.46, 1.42 and 1.38 UI of range
       at the lock at ss, tt and ff (doc/notes/strobe-master-replica.md). Insertion at ss 777 ps
       against 750 ps (listed in signoff/pending).
   * - DR-23
     - A bit with no whole pass window splits the passing references around a hole, and the
       reference lands about 200 mV off centre.
     - serious
     - Where no pass window is whole, a reference's width is codes per UI less its whole fail
       window.
     - Logic bench, case reference_085: the reference lands on code 35 against a centre of 35.0.
   * - DR-24
     - An edge-triggered wrap lands with the far edge past the end, and codes per UI from
       2 × (160 − c1.5) carry the whole trim error.
     - serious
     - Wrap on the sampling point within 0.1 UI of an end; codes per UI = 2 × (c1.5 − c1.0).
     - Logic bench, case master_long (master one trim step long, bits at 0.02 and 0.85 UI: both
       wrap and land inside) and the wrap cases at each end; the drift run prints its wraps.
   * - DR-25
     - Six bits of 3% give 2.9:1 of current against the 3:1 needed, and a binary search of the
       trim aliases at 1, 3 and 4 UI.
     - serious
     - At least 3.5:1 of current; lock by stepping from the strongest end; re-trim one step at a
       time.
     - dly_bias trim spans 5.4:1 (bias_p) to 6.6:1 (bias_n) with steps at most 3.95%; dly_cal's
       Icarus test and the delay bench start from trim 0 and 32 without false lock; logic bench
       case retrim_traffic (one step between bursts, each followed by re-centring).
   * - DR-26
     - Grouping alone leaves about 3,000 devices; the ss read ran at 62 to 125 CPU seconds per UI
       once its burst began.
     - serious
     - The pads on the kit's ESD diodes and a clean ff start first; unused bench clocks held
       still; bursts of 32 bits side by side where wall time needs them.
     - The lane prints CPU seconds per UI and wall time for each run at every corner. The read
       holds the transmit clocks still. The runs are not split into bursts: with the three corners
       side by side, a write or read run takes 11 to 17 minutes of wall time.

Review of the trained slice
---------------------------

The slice as trained by the logic on the model was read as netlists, benches, logic and model, with
short runs of the delay bench's own deck on 40-edge strobe trains and one transistor lane at ss.
DR-28 to DR-30 concern the model's strobe timing; their fixes are built, and the circuit fix of
DR-30 (the slicer's offset trim) is not.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-27
     - The transistor receive tree hands word n over only on strobe rising edge 4n+3, four rising
       edges after its last bit, so the last word of every burst stays in the tree once the
       strobe stops at its postamble: the lane lost bits 116 to 126, and gate training's two-burst
       probe gives 1.5 words against the two that gate_pass needs. The lane passed only because
       its DRAM toggled six flush cycles.
     - serious
     - des_tree hands each word over on the falling edge that ends its group, as the model does;
       the bench DRAM ends every read with a half-clock postamble and no flush toggles; the lane
       compares at the slip and word offset trained on the model.
     - bench/rx_tb.sp (run by `bench/burst.py --tree`) at tt, ss and ff with the toggle and the
       postamble: 66 bits and all nine words, 0 errors, also at 20 mV overdrive
       (doc/notes/rx-word-framing.md). `make burst` at tt: an isolated burst (3 of 3 bytes) and a
       two-burst gate probe (5 of 5 bytes), 0 errors in 48 bits at the trained slip and offset.
       The lane at tt, ss and ff reads 127 bits as one train of eight bursts with no strobe edge
       after the postamble, compared at the trained slip and offset (bench lane).
   * - DR-28
     - The strobe path is characterised on four-edge bursts after idle, while in a read train it
       keeps moving for about 30 edges (21 to 26 ps at tt, code 126) and one train's sampling
       instants spread 57 to 65 ps against the model's 32 ps; strobe_margin at tt falls from
       0.189 UI to about 0.163 to 0.169 UI, and margin_agreement's miss at ss comes from this
       settling and the strobe's edges through channel and pad.
     - serious
     - Time the strobe path on read-length trains (at least 40 edges) through channel and pad at
       the lock trim; fit settled rise, fall and in-train spread and carry the spread in the
       model's margin; compare both slicers; shorten the settling in the circuit or carry it.
     - The slow settling came from dly_bias's output nodes: with its output branches four times
       stronger, a 40-edge train settles within 5 ps by its fourth edge at tt, ss and ff, and the
       spread at tt, code 126, fell from 63.8 to 41.1 ps (doc/notes/strobe-train-settling.md). The
       delay bench times 40-edge trains at codes 30, 103, 126 and 160 and gives the first edge
       against the settled delay. The model bench times trains of 40 data edges through the
       DRAM's driver, channel and pads at the transistor lock, codes 40 and 130, fits settled rise
       and fall and a settling law, and carries early and late in the margin and in training
       (doc/notes/model-strobe-trains.md). The lane compares both slicers: margin_error 5.9% at tt
       (fall slicer), 8.8% at ss and 11.5% at ff (rise slicer), eye error 1.7 to 1.8%, bench lane
       in CI (doc/notes/lane-two-slicers.md); in the last CI run 5.3% (tt, fall), 9.0% (ss, rise)
       and 11.7% (ff, rise), eye error 1.8 to 1.9%. strobe_margin on the new fit was 0.205 and
       0.329 UI at tt and ff and missed at ss (0.158 UI); with dly_bias's and dqs_rx's references
       made nearly independent of VDD and the reference search mended
       (doc/notes/logic-reference-clipped-pass.md) it is 0.241, 0.238 and 0.344 UI at tt, ss and
       ff, bench model in CI (doc/notes/strobe-margin-ss.md). The train terms are measured at the
       corner's own conditions and held over the grid (listed).
   * - DR-29
     - The model's dly_cal locks 3 to 5 trim steps weaker than the transistor dly_cal (trims 25,
       47 and 8 against 28, 52 and 10), because the model times the master at mid-rail and the
       master's slicer decides later, so the lane runs a trim that a calibrated chip never has.
     - moderate
     - Time the model's master at the slicer's decision, fitted to the transistor master; the lane
       runs the trim that the transistor dly_cal finds.
     - The model bench places its master at the slicers' decision at each grid point (decision
       37 to 58 ps after mid-rail at tt) and searches the transistor lock beside its own:
       fit_lock_trim and transistor_lock_trim 29 and 29, 52 and 52, 11 and 11 at tt, ss and ff
       (lock_step_error 0; model bench runs in doc/notes/model-strobe-trains.md). With the
       supply-stable references (last CI run) they are 27 and 28 at tt (one step), 51 and 51 at ss
       and 12 and 12 at ff, and the delay bench's dly_cal locks at 51 and 12 at ss and ff, where
       the lanes ran.
   * - DR-30
     - The model takes the slicer offset budget (20 mV, 3σ), while the slicer bench measures 25.0
       and 30.8 mV at 60 and 80% of VDDQ.
     - moderate
     - The model takes the measured 3σ; an offset trim of the slicer, calibrated by the logic,
       once the whole specification stands.
     - The model bench measures the offset over seeds 1 to 20 at the read swing's middle by a
       binary search (bench/slicer.py --offset --samples 20), and the model takes their mean and
       3σ (23.1 mV at tt, 24.2 mV at ss) in its pattern over the eight DQ
       (doc/notes/slicer-offset-in-model.md). With it strobe_margin at ss was 0.158 UI, against
       0.198 UI with the 20 mV budget, and is 0.238 UI since the references and the reference
       search were mended (doc/notes/strobe-margin-ss.md). The offset trim is not built;
       slicer_offset is listed in signoff/pending.

Review of the slice before the drawn stage
------------------------------------------

The slice after the whole-burst and read-train work was read as netlists, logic and model, with short
decks of dly_bias stepped through its trims in one transient, DC runs over the corners and crossings,
start-up ramps and gate_timer alone in Icarus; DR-36 comes from a trial of the stock flow on the logic.
DR-31, DR-33, DR-34 and DR-35 are built with the drawn stage, DR-32 and DR-36 with the gapped reads,
the shared logic and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - A trim step across a range of dly_bias (15/16, 31/32, 47/48) switched the loop's reference
       resistor and jumped the output by −37% or +60%, then waited 150 to 250 ns for the loop,
       while dly_cal decided 160 ns after a step and the sequencer re-centred with no wait.
     - serious
     - dly_bias holds one fixed reference current in its loop and switches the trim at its output
       units, in four ranges behind two series switches a group, with a regulated cascode on the
       reference finger; dly_cal waits SETTLE = 6 cycles a step (50 ns against 24.4 ns to a
       quarter step at the slowest condition, ss transistors with low passives) and 32 after a
       start, the sequencer 6 cycles before re-centring after a re-trim, and the model's master
       answers 27 ns after a change (doc/notes/strobe-bias-trim-and-supply.md).
     - Bench delay steps the master's trim in one transient at dly_cal's timing, the search's last
       two steps into the lock and the range boundary nearest the lock down and back, on the
       extracted stage (`python3 bench/delay.py --corner C --jobs 2`, as `make layout` runs it):
       lock 32 across 31/32 at tt, 58 across 47/48 at ss, 17 across 15/16 at ff; every decision
       equals the settled circuit's, the stepped search locks where the settled one does, and the
       largest delay error at a decision is 0.056, 0.068 and 0.086 step (1.0, 0.7 and 2.0 ps).
       The logic bench's re-trim case checks the wait before re-centring. Still missed: a step
       down across a boundary first moves the current the wrong way by 0.19 to 0.22 step, 0.36
       with ff transistors and high passives, for about a nanosecond (scratch decks of the bias
       alone); listed in signoff/pending.
   * - DR-32
     - A read that follows another by one to three idle clk cycles keeps the gate open through
       its own preamble toggle and is framed a strobe cycle off.
     - serious
     - The receive tree presets its dividers by itself once the delayed strobe has been low for a
       quiet time T_q (strobe_quiet, its charging current a copy of the lines' starving current),
       as well as while the gate is shut, so every preamble's toggle ends the first group: a gate
       or reset placed in clk2x steps cannot do it at every strobe phase, since gate training knows
       the toggle only to within 5 ns against a 6.4 ns gap (doc/notes/rx-quiet-preset.md). The
       model presets its group count after quiet_ps (T_q at tt, 3.87 ns). rx_gearbox's FIFO keeps
       its pointers across bursts and gate closings, and rx_framer frames each train by count from
       the read commands' gate slots, ending a train with its last word rather than on the gate's
       tail (doc/notes/logic-gapped-reads.md).
     - Tree bench with a second read one idle cycle after the first (`python3 bench/burst.py
       --tree --corner C`, schematic): T_q 3.87, 3.20 and 3.48 ns at tt, ss and ff, the dividers
       released 498, 450 and 523 ps before the toggle's falling edge, 84 bits, no error at each
       corner. `make burst` at tt on the trained codes reads two single bursts one idle cycle
       apart whole (3 + 3 bytes, 32 bits, no error); the tree before the change lost the second
       burst's last word. Logic bench (model): two reads 0 to 5 idle cycles apart after training in
       every run that trains, 19 gap cases, 58,368 bits, no error, every slip and offset trained
       (1/0, 0/0, 0/1) covered.
   * - DR-33
     - dly_bias followed VDD by 0.38 to 0.78%/% at the corners and 1.23%/% at the fast, hot,
       low-supply crossing, where its loop no longer regulated; the README said 0.2%/%.
     - moderate
     - The loop's amplifier has an nfet lvt input pair, the reference finger and the DAC units see
       the same drain voltage through the regulator, and the outputs leave through lvt cascodes;
       the README and the notes give the measured figures.
     - Bench delay prints the bias current's supply sensitivity at the worst trim and the loop's
       error: 0.060, 0.127 and 0.075%/% and 4.9, 4.7 and 6.4 mV at tt, ss and ff (runs as for
       DR-31). At the crossings (scratch decks of the bias alone) the loop error stays within
       8 mV and the sensitivity is under 0.16%/% at five of seven conditions; at the fast, hot,
       low-supply crossing it is 0.391%/% at trims 60 to 63 and with ss transistors and low
       passives 0.580%/% at trims 51 to 63, against 0.3%/%, with three recorded attempts;
       listed in signoff/pending.
   * - DR-34
     - The read side had no power figure, while dly_bias alone draws about 5 to 8 mA all the time.
     - moderate
     - The lane prints read energy per bit, each block on its own supply port, the byte's shared
       blocks (dqs_rx, dly_bias, the master) divided over eight bits, beside write energy.
     - Bench lane: read energy 16.1, 14.7 and 13.5 pJ/bit at tt, ss and ff against the about 11 pJ/bit
       that the architecture expects, the line's MIM units the largest part
       (doc/notes/lane-read-energy.md); listed in signoff/pending. The datasheet is not built.
   * - DR-35
     - CI ran 70 to 106 minutes against its 120-minute cap before the drawn stage added its own
       configuration and the extraction.
     - moderate
     - Each bench prints its CPU; the lane runs on pod_driver views with the legs of equal inputs
       as one instance, the delay and model benches start their runs as their inputs are ready,
       and the extraction's parallel fingers are merged into one device each.
     - `.ci/run` on a clean clone with both configurations and the
       extracted stage: 1,495 s (25 minutes) on 8 cores, 11,133 CPU s, SIGNOFF PASS on
       signoff/dly_stage.toml and SIGNOFF OPEN on signoff/dapod.toml. The README gives each bench's CPU at each corner
       against the architecture's verification table; those over it are listed in
       signoff/pending.
   * - DR-36
     - The stock OpenROAD flow on rtl/ (39,513 cells) was still in detailed routing after 58
       minutes.
     - serious
     - The logic keeps per bit only its codes, alignment, edges and receive and check path: one
       centring engine that the bits take in turn (re-centring too), per-bit point counters with
       one evaluator for the reference search, the word alignment on the receive paths' own
       shift, one PRBS generator and train queue, one scan row (doc/notes/logic-size.md); a plain
       mapping gives 15,201 cells against 38,522. The flow (flow/run_flow.sh) repairs at the
       kit's slow and fast Liberty, with the global router's layer adjustment on met1 and met2 and
       a 50% antenna margin before detailed routing, chosen from seven trials
       (doc/notes/flow-trials.md). The shared engine's one-cycle decision (21.5 ns at the slow
       corner) and eight more path families missed setup by up to 13.3 ns in the first routed
       run, so the decisions are taken from a snapshot over four cycles, a multicycle path in the
       constraints, and the other paths are registered (doc/notes/logic-timing.md).
     - Bench `flow` (routed layout, the flow's own extraction; `doc/notes/flow-trials.md`): the
       first routed run on the shared logic, 20,021 cells, 0 route and 0 antenna violations, hold
       +0.48 and +0.10 ns at slow and fast, setup +0.31 ns at fast and −13.19 ns at slow, 26.7
       minutes on four cores beside other work; the logic as committed, −0.32 ns at slow on 41
       endpoints after the repair that follows global routing (the reference search's evaluator and
       the FIFOs' read-pointer step). Setup at the slow corner is listed in signoff/pending; the
       logic bench passes every case on the committed logic.

Wire loads and rows on the extraction
-------------------------------------

The schematic of dly_stage carried one estimated wire load, CW1 (5 fF on out). The extraction of the
drawn cell (`signoff extract signoff/dly_stage.toml dly_stage`, capacitance only) gives
(doc/notes/layout-dly-stage.md):

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Node
     - Estimate in the schematic
     - Extracted wiring
   * - out, to fixed nets (sp 11.2, VSS 10.3, VDD 6.3, sn 4.2, sel 2.8, in 1.5 fF)
     - CW1, 5 fF
     - 36.4 fF
   * - out, to the units' bottom plates
     - none
     - 27.9 fF in all, 1.4 fF a unit
   * - u_k, to nets other than out
     - none
     - 1.53 to 1.64 fF a unit
   * - in, inside the cell
     - none
     - 4.6 fF
   * - between stages, outside the cell (dly_line's Cwire)
     - 3 fF
     - not drawn; the estimate stays

Bench stage at ss and trim 0 puts the line's fixed load at 71.0 units on the extraction against 55.1 on
the schematic less CW1. The rows and budgets that moved, from the schematic with CW1 and the previous
dly_bias (last CI run before the drawn stage) to the extracted stage with the present dly_bias (runs as
for DR-31, and the `.ci/run` that the README's CI section names):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Schematic, previous bias
     - Extracted, present bias
   * - Trim locked by dly_cal at tt, ss, ff
     - 28, 51, 12
     - 32, 58, 17
   * - Codes per UI at tt, ss, ff
     - 102, 98, 110
     - 110, 108, 120
   * - Row delay_step at ss (at most 25 ps)
     - 7.2 ps
     - 6.44 ps
   * - Row delay_range at ff (at least 1.0 UI; 1.3 UI for the wrap)
     - 1.36 UI
     - 1.25 UI
   * - Insertion at ss (budget 750 ps)
     - 768 ps
     - 835 ps
   * - First edge after idle against the settled train at tt, ss, ff (budget 10 ps)
     - 17.9, 44.3, 21.2 ps
     - 17.1, 35.2, 19.8 ps
   * - Strobe path supply sensitivity at tt, ss, ff (budget 0.5 %/%)
     - 1.09, 1.42, 0.85 %/%
     - 1.03, 1.34, 0.59 %/%
   * - Row stage_step at ss, trim 0 (at most 25 ps)
     - 18.24 ps (schematic less CW1)
     - 18.69 ps
   * - Row read_eye at ss (at least 200 mV)
     - 398.1 mV
     - 398.2 mV
   * - Rows prbs and prbs_bits at every corner
     - 0 errors in 254 bits
     - 0 errors in 254 bits
   * - Row strobe_margin at tt, ss, ff (at least 0.17 UI)
     - 0.241, 0.238, 0.344 UI
     - 0.297, 0.244, 0.345 UI
   * - Row margin_agreement, worst corner (at most 20%)
     - 11.7% (ff)
     - 12.2% (ff)
   * - Row eye_agreement, worst corner (at most 20%)
     - 1.9% (ss)
     - 1.9% (ss)
