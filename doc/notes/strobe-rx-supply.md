# Strobe receiver: tail current against VDD

## Finding

Row strobe_margin is missed at ss on the drift run's 5% VDD step (the note "Strobe margin at ss on the
train fit"). On the delay bench at ss, trim 52, the strobe path moves 109.6 ps for that step
(supply_step_ps) against the architecture's 35 ps, and dqs_rx carries about a quarter of it: its own
supply step (split_rx) moves the slicer clock by 23.2 ps at code 0 and 25.6 ps at code 80.

## Cause

Each of dqs_rx's two amplifiers has a tail (MAT, MBT, 14 times MRB) mirrored from the diode MRB. MRB was
fed by a resistor from VDD, so its current was (VDD - Vgs) / R and moved 1.7 to 1.9% for 1% of VDD
(table below; 9% at ss for the drift run's step). The amplifiers slew their outputs on that
current, so their delay followed it.

With that resistor's top held on an ideal 1.71 V source instead (a scratch netlist, not kept, run through
the delay bench with SIGNOFF_HEADER and SIGNOFF_NETLIST, ss, trim 52), split_rx80_ps fell from 25.6 to
18.5 ps and supply_step_ps from 109.6 to 102.0 ps. So a fixed current is worth about 7 ps at ss; the
rest of dqs_rx's split comes from the amplifiers and the NAND themselves.

## Change

MRB is now fed by a Vgs-over-R reference inside the cell; the ports, MRB and the tails are unchanged.

| Device | Size | Role |
|---|---|---|
| MR1 | nfet_01v8_lvt W=40 L=1 | its Vgs, about 0.5 V, sits across RS and sets the current |
| MR2 | nfet_01v8_lvt W=40 L=1 | follower from MR1's drain onto RS, closing the loop |
| RS | res_high_po W=1 L=54, about 18 kohm | 29 uA a branch at tt |
| MP1, MP2 | pfet_01v8_lvt W=20 L=2 | mirror; L=2 for output resistance, lvt and wide for headroom |
| MPO | pfet_01v8_lvt W=40 L=2 | twice MP1 into MRB |
| MSP, MSN, MSU | pfet_01v8 W=0.42 L=8, nfet W=1 L=0.5, nfet W=0.42 L=1 | start-up |

The current is Vgs(MR1) / RS, which depends on VDD only through the mirrors' output resistance. Both
nfets and all the pfets of the loop are lvt and wide, so MR1's drain stays under 1.21 V at 1.62 V and
the mirrors keep their headroom there (5% under ss) at 0 C and 100 C. The loop also rests with no
current (a power-up run at ss, 0 C, without the start-up devices stayed there): MSU then pulls the
mirrors' gates down until MR1's drain rises and MSN switches it off. MSP draws about 1 uA.

Vgs falls with temperature and RS follows the resistor corner, so the current still spreads over the
corners about as the resistor's did. RS was sized so that the current is at or above the old one at
each of the three corners: 2.6% higher at ff, 10% at tt and 14% at ss.

## Runs

### Reference current

MRB's drain current from DC sweeps of VDD (1.5 to 2.0 V, dqs_rx alone, both inputs at 1.0 V, gate low;
scratch decks on the corner headers of tools/corner_header.py, with the temperature changed where
given), schematic netlists. Sensitivity is the change from the corner's VDD to 5% below it.

| Corner | Before: at VDD | Before: % for 1% of VDD | After: at VDD | After: % for 1% of VDD | After: at 1.62 V |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 52.5 uA | 1.80 | 57.7 uA | 0.11 | 57.0 uA |
| ss, 1.71 V, 100 C | 40.6 uA | 1.82 | 46.3 uA | 0.13 | 46.0 uA |
| ss, 1.71 V, 0 C | 43.6 uA | 1.90 | 54.6 uA | 0.13 | 54.2 uA |
| ff, 1.89 V, 0 C | 66.4 uA | 1.75 | 68.1 uA | 0.10 | 67.0 uA |
| ff, 1.89 V, 100 C | 60.8 uA | 1.69 | 57.5 uA | 0.10 | 56.4 uA |

At ff and 100 C, which is not one of the three corners, the current is now 5% below the old one.

At 1.62 V, ss, 0 C, MPO has 0.53 V across it against a saturation voltage of 0.27 V, MP2 0.42 V
against 0.27 V, and MR2 0.16 V in weak inversion; at ss, 0 C the current is still 53.2 uA at 1.50 V.
The idle supply current of the cell (both pins at 1.2 V, gate open, operating point) rises from 1.34
to 1.49 mA at tt, 1.06 to 1.19 mA at ss and 1.78 to 1.88 mA at ff.

Power-up (scratch transient of dqs_rx alone, schematic netlist): VDD, VDDQ and both pins ramped from 0
in 10 ns, 1 us and 15 us, then VDD stepped 5% down in 100 ps at 20 us and back at 30 us, at tt, ss
(100 C and 0 C) and ff (0 C and 100 C). The current reached 90% of its final value 23 to 35 ns, 0.72
to 0.82 us and 10.9 to 12.4 us after the ramp's start. Each step moved it by up to 1.6% for about
10 ns, and it was within 0.1% of its final value 20 ns after the step, without ringing. The same
netlist without the three start-up devices started at tt, ss 100 C and both ff runs but stayed at
1.6 pA at ss, 0 C (1 us ramp).

### Delay bench

bench/delay.py without its calibration, one corner at a time, codes 0, 1, 80, 81, 96, 97, no read
trains, three processes (`python3 bench/delay.py --corner C --trim T --codes 0,1,80,81,96,97 --no-train
--jobs 3`), trims 52 at ss, 29 at tt and 11 at ff, schematic netlists. Before is the cell with the
resistor, after the cell as committed.

| Figure | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| split_rx0_ps | 23.19 | 15.89 | 19.24 | 14.73 | 15.38 | 9.94 |
| split_rx80_ps | 25.64 | 18.96 | 20.23 | 15.29 | 13.29 | 9.59 |
| supply_step_ps | 109.6 | 102.5 | 71.33 | 65.86 | 47.94 | 43.47 |
| supply_sensitivity (%/%) | 1.518 | 1.430 | 1.238 | 1.084 | 0.993 | 0.848 |
| rx_delay_ps | 389.2 | 377.6 | 303.9 | 297.3 | 233.6 | 232.7 |
| rx_duty_error_ps | 24.17 | 18.69 | 26.25 | 22.88 | 35.35 | 34.92 |
| insertion_ps | 774.0 | 765.3 | 664.8 | 660.7 | 606.0 | 605.9 |
| duty_error_ps | 33.93 | 28.08 | 31.89 | 29.38 | 36.19 | 35.09 |
| CPU | 132 s | 127 s | 122 s | 129 s | 144 s | 131 s |

At ss the change takes split_rx80_ps to within 0.5 ps of the ideal source above, and supply_step_ps to
within 0.5 ps. A first sizing with RS at L=58 (about 5% less current) gave 38.37 ps of rx_duty_error_ps
and 238.0 ps of rx_delay_ps at ff, worse than before, so RS was shortened.

One read train of 40 edges at code 126 from idle, on the same bench at each corner and trim (codes 0, 1
and 126, no supply steps, two processes; the cell with the resistor run from the earlier runs' netlists
through SIGNOFF_HEADER and SIGNOFF_NETLIST):

| Figure | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| train126_spread_ps | 39.47 | 33.99 | 41.28 | 36.96 | 52.70 | 51.29 |
| train126_first_rise_error_ps | 19.35 | 18.14 | 1.57 | 1.02 | -10.58 | -10.47 |
| train126_first_fall_error_ps | 2.27 | 2.91 | -5.05 | -5.56 | -18.89 | -17.54 |
| train126_drift_ps | -2.94 | -4.45 | 3.67 | 3.22 | 9.58 | 9.26 |
| train126_settle_edges | 1 | 1 | 2 | 2 | 3 | 3 |
| CPU | 68 s | 60 s | 61 s | 69 s | 67 s | 67 s |

The train's spread is smaller at every corner; the drift at ss and the first fall's error at ss and tt
grow by 0.5 to 1.5 ps.

With the two amplifiers both favouring dqs_c, an idle strobe still reads low: with both pins at VDDQ and
the gate open, clk is under 2 uV at tt, ss (1.71 and 1.62 V at 100 C, 1.62 V at 0 C) and ff, as
before (operating points of dqs_rx alone).

### Receive path with the postamble

bench/burst.py at tt with the codes from a file (pu_code 23, pd_code 30, vref_code 37, trim 29,
delay_code 126, slip 0, offset 1; the trim is the delay bench's at tt, the rest the last trained codes
in the note "Receive path burst bench"): both reads passed, 48 bits with no error, 18 of 18 and 34 of 34
delayed strobe edges while the gate was open, so the strobe released after the postamble gave no edge
through dqs_rx; rx_clk low after the gate shut. 482 CPU s. A short run proves no low error rate.

## Left

The drift run and row strobe_margin were not rerun with this cell. The remaining 16 to 19 ps of
split_rx at ss is there with the ideal source too, so it comes from the rest of the cell; how it
shares between the amplifiers' loads and the NAND was not split.
