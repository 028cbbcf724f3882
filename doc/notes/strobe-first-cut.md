# Strobe path, first cut

The strobe path is dqs_rx (two mirror-load amplifiers, NAND and NOR gating, a 48/20 µm clk driver), dqs_load (seven dummy first stages and 300 µm of met3 trunk), dly_bias (VDD/3 across a 3 kohm res_high_po, set by a PMOS-input amplifier and an lvt PMOS, mirrored 1:8) and dly_line (eight dly_stage, each a starved inverter of about 1.6 mA at tt with twenty 3 x 3 µm MIM units). All figures below are from the schematic with estimated wire loads, from bench/delay.py runs on a few codes. No run covered every code.

## Results

| Corner | Run | Insertion (code 0) | dqs_rx rise / fall | Step, codes 0 to 1 | Mid codes |
|---|---|---|---|---|---|
| tt | `--codes 0-1,79-80,158-159` | 754 ps | 208 / 222 ps | 13.0 / 14.5 ps (rise / fall) | code 80: rise 1910 ps, fall 1993 ps, first rising edge 2100 ps |
| ss | `--codes 0-1,40-41` | 986 ps | 273 / 285 ps | 18.4 / 20.0 ps | code 40: rise 1789 ps, fall 1851 ps, first rising edge 1901 ps |
| ff | `--codes 0-1,40-41` | 548 ps | 146 / 171 ps | 8.2 / 8.9 ps | code 40: rise 932 ps, fall 960 ps, first rising edge 938 ps |

At tt the line passes no edge at codes 158 and 159 within 8.8 ns, so the bench failed that run and printed no figures; the tt values above are read from its log. The supply step (VDD 5% down, at the run code nearest 1.5 UI) gave 1.58 %/% at ss (code 0, 986 to 1064 ps) and 1.42 %/% at ff (code 40, 946 to 1013 ps). The largest step in the ss run was 28.5 ps (codes 40 to 41, falling edge), where the edges already interact.

dqs_rx has a built-in offset of 67 mV at tt, 63 mV at ss and 53 mV at ff (DC sweep of the differential input at a common mode of VDDQ - 0.15 V, gate open, from a scratch deck that is not kept). With both pins at VDDQ and the gate open, clk is low and clkb high at all three corners in the same deck.

## Faults against the budgets

- The swing of a loaded stage does not finish within a half period. In a waveform of code 80 at tt (the run deck with its control block replaced by a plain transient), a stage with a falling input starts to pull up only when its input is down to about 0.6 V, and a rising output slows above about 1.3 V, where the starving PMOS leaves saturation; the second stage output peaked at 1.68 V before the next edge arrived. Edges then depend on the ones before them: at tt and code 80 the first rising edge after idle is 190 ps later than the second, the first falling edge 252 ps earlier than the second, and the later rising and falling delays differ by 83 ps. At full load the strobe pulse is swallowed.
- Insertion is 754 ps at tt and 986 ps at ss against 750 ps at ss. The fixed load of a stage (next-stage switches, twenty off units, own drains) is worth about five units: 68 ps a stage at code 0 against a 13.7 ps step at tt.
- dqs_rx is 273 to 285 ps at ss against 250 ps, and its rise and fall differ by 12 ps at ss and 25 ps at ff against 10 ps.
- The supply sensitivity is 1.4 to 1.6 %/% against 0.5 %/%, no better than plain CMOS. Its split between the receiver, the stage switches and the starved current was not measured.

A wider starving PMOS (lvt W = 240 µm, bias devices to match) with a weaker NMOS switch (W = 4 µm) was tried at tt: insertion rose to 773 ps and the code 79 and 80 transients failed (timestep too small in dqs_rx), so it was not kept. The next cut should sense each stage output with a plain inverter at mid-rail inside the stage, so that a stage trips at a fixed fraction of VDD and its ramp need not finish, and keep the stage inverting with a third inversion or a differential stage so that rise and fall errors alternate.

## Bench runtime

One code of the strobe path takes 35 to 60 s of one core (about 1,100 devices, 5 to 9 ns). All 160 codes and the supply step would take about two hours of one core, against the two minutes aimed at. bench/delay.py takes `--codes` and `--jobs` for shorter runs while designing.
