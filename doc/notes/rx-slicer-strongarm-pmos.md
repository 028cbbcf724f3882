# StrongARM with a PMOS input pair too slow at 80% of VDDQ

The specification names StrongARM slicers, and the slicer is a double-tail latch because an NMOS-input StrongARM was slow at 60% of VDDQ at ss (see the note on the plain StrongARM). A PMOS input pair suits the upper part of the 60 to 80% range, so we tried a StrongARM with a PMOS pair in three rounds. Within the 15 fF input budget it resolves 20 mV in time at 60% of VDDQ (with the standard-threshold pair only), but misses the 312.5 ps limit at 70% and at 80%, where the best cell took 386 ps, so the double-tail latch stays.

## Circuit tried

The trial cell had the slicer's ports and clock sense. An inverter makes the tail clock from clk, so the cell still evaluates while clk is high. A PMOS tail feeds the input pair, whose drains (xp, xn) feed a cross-coupled PMOS pair, and a cross-coupled NMOS pair sits below the outputs. While clk is low, NMOS reset devices hold the outputs low, which is the output sense of the double-tail latch, so the same SR output stage follows. The input device with the lower gate voltage carries more current, so a higher inp lets the inn side raise outp first, and q = 1 when inp > inn as before.

Every trial was a hand netlist of kit devices with the same junction-area expressions as the xschem symbols and the same wire loads as cells/slicer.sch, run by bench/slicer.py with the ss header of tools/corner_header.py, which holds the same model sections as sign-off's (schematic level, no layout). A run took about 7 CPU seconds. The input capacitance is the small-signal value at 100 MHz after a decision (bench/slicer.py --capacitance), the larger of its two states.

## Attempts

| Attempt | Input pair | Other changes | resolve_ps at ss, 60 / 70 / 80% of VDDQ | Input |
|---|---|---|---|---|
| 1 | pfet_01v8, W = 8 µm, L = 0.15 µm, nf = 2 | tail 8 µm, clock inverter 2/1 µm, latch 2/2 µm, reset 0.5 µm on outputs and drains | 449.5 / 531.8 / 767.0 | not taken |
| 2 | pfet_01v8_lvt, W = 6 µm, L = 0.35 µm, nf = 2 | drains not reset, clock inverter 4/4 µm, tail 12 µm, latch NMOS lvt 0.5 µm, lighter output stage | 366.2 / 376.3 / 401.6 | 16.7 fF |
| 3 | pfet_01v8_lvt, W = 5.5 µm, L = 0.35 µm, nf = 1 | best of 40 trials over latch, tail, reset, clock inverter and output stage sizes, judged at 80% | 363.0 / 365.6 / 385.9 | 15.3 fF |
| 3, pair swapped | pfet_01v8, W = 8 / 12 / 14 µm, L = 0.15 µm, nf = 2 | as attempt 3 | 308.7 / 345.7 / 479.2; 301.5 / – / 423.1; 306.3 / – / 407.0 | 10.0 / 13.4 / 15.6 fF |

With a 10 µm lvt pair, attempt 2 reached 373 ps at 80%, but its input was 27.7 fF.

## Cause

In a StrongARM all of the latch current flows through the input pair. At 80% of VDDQ at ss the input sits at 0.91 V and the tail node rises to about 1.68 V, so the pair has at most 0.77 V of source-gate drive. The standard pfet_01v8 has a threshold of 0.64 V there (ss, 100 °C, operating point), and an 8 µm device carries only 27 µA. In attempt 1 the drains started from ground and had to rise past the latch PMOS threshold before the outputs moved, which took 200 to 240 ps after the clock edge.

The lvt PMOS has a threshold of 0.32 V but a minimum length of 0.35 µm, so its gate capacitance per µA is high. At the input budget (5.5 to 6 µm) each side carries about 60 µA at 80%. Not resetting the drains saves the first phase, because they rest near the latch PMOS threshold at the end of precharge. Still, the outputs then rise together to 0.6 to 0.8 V before the NMOS pair pulls one side down, and regeneration runs only on the current that the pair passes. Larger NMOS latch devices made it slower (498 ps at 4 µm and 553 ps at 6 µm against 448 ps at 2 µm, at 80% in an intermediate version of attempt 2), because they take the starved current to ground on both sides before the outputs separate. The cell would need roughly twice the pair current at 80%, which means about twice the width and about 30 fF of input.

The lvt PMOS would also cost offset. A pair of 5.5/0.35 µm pfet_01v8_lvt devices has a threshold difference of 11.4 mV (σ) in the kit's mismatch model, against 6.0 mV for the slicer's 10/0.15 µm nfet_01v8_lvt pair (see the note on the offset bench), so that pair alone would take 34 mV at 3σ.

The double-tail latch has its own PMOS tail for the latch, so regeneration runs at full gate drive whatever the input common mode, and its input pair only has to discharge two small nodes.

## Result

The double-tail latch stays in cells/slicer.sch, with its clock sense and ports unchanged. Its latch was enlarged afterwards for slow silicon at 0 °C (see the note on the slicer at 0 °C). The specification's StrongARM wording is still not followed, as the note on the plain StrongARM says.
