# Lane: where its CPU goes

The lane's write and read runs were measured at tt with `rusage all` on the decks that bench/lane.py
builds, at the codes of the last CI lane at tt (pull-up 23, pull-down 30, reference 38, trim 27, delay 125,
slip 0, offset 1), one ngspice thread each, on the shared 8-core machine beside other work (load average 4
to 7). Seconds of CPU move by about a tenth with that load, so the comparisons below are made on time
points and Newton iterations, which do not.

## What the decks hold

Kit devices by block of the slice, each instance counted once (an instance with `m` costs one
evaluation). Every MOSFET is a BSIM4 instance with the kit's body resistor network and drain and source
resistances, so the slice and the three channels come to 20,598 circuit equations.

| Block | MOSFETs | Kit resistors, capacitors | Write run | Read run |
|---|---|---|---|---|
| ser_tree (seven ser_mux2) | 280 | | toggles | clocks held still |
| DQ pod_driver (predrive, legs as four instances) | 426 | 72, 0 | drives | pull-up legs terminate, the rest static |
| DQS ser_mux2 and pod_driver, twice | 932 | 144, 0 | drive | terminate |
| pad_esd, four | | 4 metal, 4 capacitors, 8 diodes | | |
| dqs_rx | 33 | 1, 0 | inputs toggle, gate shut | toggles |
| dqs_load (seven dummy stages as one, trunk) | 46 | 2, 20 | still | toggles |
| dly_bias | 54 | 6, 2 | on, still | on |
| dly_line | 352 | 0, 160 | still | toggles |
| rx_dq (slicers 52, clock splitters 24, tree 328) | 404 | | still | toggles |
| vref_ladder | 368 | 152, 1 | still | still |
| slice | 2,895 | 375, 183 | | |

The transmit side is 1,638 of the 2,895 MOSFETs, and in the read run most of it is static: of each leg's
100 MOSFETs only the output fingers see the pad move. In the write run the receive side and the ladder,
1,257 MOSFETs, are still. ngspice evaluates every instance at every iteration all the same.

## Cost of the runs before the changes

| Run (tt, whole) | Simulated | Time points, per ns | Iterations, per point | Rejected points | Operating point | Analysis | Device load | Factor, solve, truncation |
|---|---|---|---|---|---|---|---|---|
| read | 90.5 ns | 11,362, 125.5 | 42,748, 3.76 | 939 | 86 iterations | 862 s | 637 s (74%) | 83, 20, 24 s |
| write | 96.0 ns | 11,483, 119.6 | 43,492, 3.79 | 85 | 1,427 iterations (dynamic gmin stepping), 34 s | 857 s | 638 s (74%) | 81, 20, 25 s |

The device load is three quarters of the analysis, about 15 ms an iteration, or 5 us for each MOSFET;
the matrix factor (KLU) and solve are an eighth. The set-up (netlist expansion and parsing) takes about 18 s
a run. In the read's train 62% of the accepted steps sat at the 10 ps cap and the rest were shortened by
the truncation-error control at the smallest nodes, which also rejected 939 points.

## Settings tried

Each on the same tt read deck cut at 20 ns (the idle strobe, the preamble and 21 bits of the train), against
the deck as it was; the largest shift of any crossing of the named signal over the run:

| Setting | Time points | Iterations | Rejected | Slicer clocks | rx_clk | DRAM pins | Slicer input |
|---|---|---|---|---|---|---|---|
| as it was (trtol 14, 10 ps cap) | 2,415 | 8,238 | 148 | | | | |
| abstol 1e-10 | 2,415 | 8,036 | 148 | 0.03 ps | 0.02 ps | 0.00 ps | 0.00 ps |
| reltol 2e-3 | 2,173 | 7,354 | 5 | 0.17 ps | 0.19 ps | 0.62 ps | 0.17 ps |
| chgtol 1e-13 | 2,202 | 7,575 | 1 | 0.19 ps | 0.17 ps | 0.45 ps | 0.18 ps |
| chgtol 1e-12 | 2,161 | 7,453 | 0 | 0.19 ps | 0.20 ps | 0.50 ps | 0.18 ps |
| reltol 2e-3 and chgtol 1e-13 | 2,161 | 7,327 | 0 | 0.18 ps | 0.19 ps | 0.50 ps | 0.18 ps |
| 20 ps cap | 2,286 | 8,061 | 508 | 1.84 ps | 4.29 ps | 3.93 ps | 1.96 ps |
| 20 ps cap and chgtol 1e-13 | 1,640 | 5,986 | 243 | 1.98 ps | 6.61 ps | 4.79 ps | 3.15 ps |

On a 10 ns cut, `bypass=1` took 14% more iterations at 21% less device load each, 5% less analysis
time in all; it was not taken further. The 10 ps cap stays: at 20 ps the channel's own integration error
(channel-step-size.md) moves the pins and the slicer clocks by several picoseconds.

## Changes

- `.option chgtol=1e-13` in both decks: the smallest nodes no longer cut the step, so nearly every step
  sits at the cap and almost none is rejected.
- The write enables the driver (wr_en) 1 ns into the run, as before a write burst. The operating point
  with the legs off takes 47 iterations in place of 1,427 of gmin stepping.
- The write's clocks start at 1.25 ns in place of 5 ns, and the write stops 2.5 ns after the strobe's
  last change at its mux, once the strobe's last edge and the last bit's window have passed the DRAM pin
  (about 1.7 ns after the change at tt): 90.3 ns in place of 96 ns.

The whole lane at tt after the changes, at the same codes (`python3 bench/lane.py --corner tt --codes FILE
--jobs 2`, no model run), against the waveforms of the decks before them:

| Figure | Before | After |
|---|---|---|
| Write: errors, eye, DQ-DQS skew mean and worst, energy | 0, 368.80 mV, -5.89, -35.26 ps, 10.437 pJ/bit | 0, 368.71 mV, -5.91, -35.38 ps, 10.437 pJ/bit |
| Read: errors, eye, insertion rise and fall | 0, 421.41 mV, 1550.07, 1570.00 ps | 0, 421.65 mV, 1550.28, 1570.25 ps |
| Read: sample phase rise and fall, margin rise and fall | 0.4801, 0.5120; 0.4537, 0.4657 UI | 0.4805, 0.5124; 0.4540, 0.4655 UI |
| Read: time points, iterations, rejected | 11,362, 42,748, 939 | 10,031, 38,615, 8 |
| Write: time points, iterations with the operating point | 11,483, 44,919 | 10,701, 41,134 |
| Read, write CPU | 847, 873 s | 813, 875 s |

Iterations fell by 10% in the read and 8% in the write. The CPU did not follow on this machine, whose load
rose during the second pair of runs; the figures moved by 0.3 ps and 0.25 mV at most.

## Runs on the final tree

`LANE_JOBS=3 signoff sim signoff/dapod.toml lane --corner C` (the model bench inside the lane on three jobs,
then the write and the read side by side), each alone on the lane's part of the shared machine:

| Figure | ss | ff |
|---|---|---|
| Model bench inside the lane: CPU, wall | 517 s, 185 s | 731 s, 328 s |
| Write: simulated, time points per ns, iterations per point, CPU, wall | 90.3 ns, 118.5, 3.75, 783 s, 786 s | 90.3 ns, 132.6, 3.82, 975 s, 977 s |
| Read: simulated, time points per ns, iterations per point, CPU, wall | 90.5 ns, 111.0, 3.71, 737 s, 740 s | 90.5 ns, 110.9, 3.97, 861 s, 863 s |
| Device load in the analysis, write and read | 74%, 75% | 75%, 75% |
| CPU per simulated UI (write and read, 289 UI) | 5.3 s | 6.3 s |
| Lane CPU in all (`cpu_s`), wall | 2,040 s, about 17 minutes | 2,570 s, about 22 minutes |

ff stays the dearest corner. Its write rejected 792 time points and spent 1,021 iterations on its
operating point, and its read 1,983 on its operating point (dynamic gmin stepping, about 50 s), where tt
needs 47 and 86. On a 20 ns cut of the ff write, a charge tolerance of 1 pC in place of 0.1 pC removed the
last rejections for 5% fewer iterations with every crossing within 0.25 ps; it was not taken, since it
leaves the truncation test nearly no node of the slice. For the read's operating point at ff, spice3 gmin
stepping followed by source stepping took 1,034 iterations (25 s) against 2,041 (53 s); a different
stepping can leave a latch in another state, so it was not taken either.

## What is left, and where

Three quarters of the time is device evaluation at a step that the channel holds at 10 ps, so what is left
lies in the device count and the channel, outside the lane's files:

- In both runs every leg of a pod_driver has the same inputs (the pull-up enables all follow wr_en or term4),
  so a run could hold each driver's seven legs as one instance (write) or two (read: the four terminating
  legs and the three write-only legs). With a scratch copy of pod_driver grouped that way, the same 20 ns
  cuts took 114 s of analysis against 160 s (read) and 102 s against 154 s (write), with the same time
  points. pod_driver groups its legs by their enables for every mode, so this needs a driver that the run
  can group, not a change in the lane.
- The channel as a short loss fit behind a lossless T line (architecture, Verification) would free the
  step from the ladder's integration error, so the cap could be raised where the circuits allow it.
- The lane runs its own model bench first (about 900 CPU s at tt on four jobs), and its write waits for
  the pull-up and pull-down codes that the training gives at its end. If the model bench gave the codes
  of `zq_fsm` on the fitted legs as soon as the leg runs are fitted, the write could run beside the rest
  of the model bench.
