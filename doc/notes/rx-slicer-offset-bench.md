# Slicer offset and input capacitance benches

The slicer's offset and input capacitance are measured by bench/slicer.py in two more modes, beside the resolution bench. Neither is a sign-off row. The offset budget (3σ ≤ 20 mV) and the input budget (≤ 15 fF) are the architecture's.

## Offset

`python3 bench/slicer.py --offset --corner tt --incm 0.6 --seed N` runs bench/slicer_offset_tb.sp, the resolution bench's circuit (clk_split, both slicers, deserialiser loads, DQ through 34 ohm and 200 fF, VREF through 1 kohm and 1 pF) with DQ ramped from −36 mV to +36 mV around VREF over 36 clocks and back. The rise slicer decides once a clock, so the ramp moves 2 mV between decisions. At each clock edge the bench takes inp − inn from the node voltages, reads q three quarters of a period later, and finds the one place on each ramp where the decision changes. The trip on each ramp is the middle of the two inputs that bracket it, within 1 mV. The offset is the mean of the trips up and down, positive when inp must sit above inn for q = 1, and the hysteresis is the trip up less the trip down. A ramp that does not trip, a decision that changes more than once on a ramp, and a q near mid-rail are errors. `--seed N` switches the kit's mismatch on with seed N, as sign-off draws its samples.

The method was checked on the circuit with a known answer. A voltage source in series with inp inside a wrapper cell moves the slicer's trip by exactly its value. The nominal double-tail slicer at tt and 60% of VDDQ reads −1.5 mV, and with the source at +10 mV and −10 mV it reads +8.5 mV and −11.5 mV. tests/test_slicer_bench.py checks the measurement on ideal comparator waveforms with offsets of both signs, with hysteresis, and against missing, garbled and non-monotonic input.

One run costs about 54 CPU seconds (93 ns of simulation).

| Double-tail slicer, tt, seeds 1 to 20 (schematic) | mean | standard deviation | 3σ | range |
|---|---|---|---|---|
| latch PMOS 5 µm, latch tail 10 µm (current cell), 60% of VDDQ | −2.9 mV | 8.3 mV | 25.0 mV | −13.5 to +10.6 mV |
| the same, 80% of VDDQ | −3.3 mV | 10.3 mV | 30.8 mV | −17.3 to +15.7 mV |
| latch PMOS 3 µm, latch tail 6 µm (previous cell), 60% of VDDQ | −2.9 mV | 8.0 mV | 24.1 mV | −13.5 to +10.5 mV |
| the same, 80% of VDDQ | −3.4 mV | 10.4 mV | 31.2 mV | −18.3 to +15.7 mV |

The previous cell's figures agree with the earlier staircase figures in the receive path note (8.0 and 10.3 mV). The larger latch (see the note on the slicer at 0 °C) leaves the offset where it was, within the 1 mV resolution of each trip. The hysteresis was −0.6 or +1.4 mV on every run, which is the ramp's quantisation and no real hysteresis. The method check above was run on the previous cell.

## Why the input pair cannot carry the budget

The kit's mismatch model gives these threshold differences for a pair of devices (100 pairs each, one operating point at tt, schematic):

| Device, W / L | σ of the threshold difference |
|---|---|
| nfet_01v8_lvt, 10 / 0.15 µm (the slicer's pair) | 6.0 mV |
| nfet_01v8_lvt, 5 / 0.15 µm | 9.4 mV |
| nfet_01v8_lvt, 20 / 0.15 µm | 4.0 mV |
| nfet_01v8_lvt, 10 / 0.3 µm | 4.0 mV |
| nfet_01v8, 10 / 0.15 µm | 5.9 mV |
| pfet_01v8, 14 / 0.15 µm | 5.8 mV |
| pfet_01v8_lvt, 5.5 / 0.35 µm | 11.4 mV |

The pair alone takes 18 mV of the 20 mV at 3σ, and cutting its mismatch by a factor of √2 needs twice the gate area, about 28 fF of input. The rest of the double-tail slicer adds about 5.7 mV (σ) at 60% and 8.4 mV at 80% in quadrature. So a plain pair within 15 fF cannot meet 3σ ≤ 20 mV, and the budget needs an offset trim on each slicer or a larger share of the read voltage budget.

## Input capacitance

`python3 bench/slicer.py --capacitance --corner C --incm X` runs bench/slicer_cin_tb.sp: the slicer alone with inp at the common mode plus 20 mV, an AC source of 1 V at 100 MHz on inp, and the capacitance taken from the imaginary part of the input current. It is measured twice, with clk low (precharge) and with clk high after a decision. With clk high the latch is symmetric in DC, so the operating point is steered to a decision by a nodeset on q and qb and, where the slicer has them, on its latch nodes outp and outn; a run whose q and qb are not apart by half the supply fails. A test cell of 10 fF that switches in 5 fF more while clk is high reads 10.0 and 15.0 fF.

| Double-tail slicer, current cell (schematic) | clk low, 60% / 80% | after a decision, 60% / 80% |
|---|---|---|
| tt | 6.7 / 6.6 fF | 13.5 / 14.3 fF |
| ss | 6.8 / 6.7 fF | 13.0 / 13.9 fF |
| ff | 6.7 / 6.6 fF | 14.1 / 14.7 fF |

The largest is 14.7 fF at ff and 80% of VDDQ, against 15 fF.
