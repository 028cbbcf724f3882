# Slicer slow at 0 °C and 60% of VDDQ

The locked slow corner is hot (ss, 100 °C), but the specification allows slow silicon at 0 °C with the same low supplies. Run there (`signoff sim signoff/dapod.toml slicer --corner ss --at temp=0`, schematic), the double-tail slicer resolved 20 mV in 317.3 ps at 60% of VDDQ, against 312.5 ps. At 70 and 80% it took 238.5 and 253.6 ps.

At 0 °C the lvt input pair's threshold is higher, and at 0.68 V on its gates it discharges fp and fn slowly. The waveforms showed fn taking about 170 ps to fall far enough for the reset device on outn to let go, and the latch and output stage taking another 140 ps. The slower of the two signs was the falling q, whose 1.5 µm pull-down fought the keeper.

Two ways to let the latch start earlier were tried and not kept, because they cost offset. Narrower reset devices (M13 and M14 at 1.5 µm) brought the cold case to 291 ps, but the offset at 80% of VDDQ grew from 10.4 to 12.0 mV (σ, tt, 20 seeds), and seed 6 reached −20.3 mV, more than the 20 mV overdrive that the slicer_mismatch row applies (that row was not run on this variant). A wider first-stage tail (2.5 µm) gave 299 ps. It was not kept because it raises the current at 80%, which costs offset there (see the note on offset at 80% of VDDQ); its offset was not measured.

The latch itself was made faster instead. The latch PMOS pair went from 3 to 5 µm, the latch tail from 6 to 10 µm, and the q pull-down devices from 1.5 to 2 µm. A larger latch regenerates faster and matches better, and it changes nothing before the latch takes over, so the first stage's gain stays as it was. The size trials, each at ss and 0 °C (60%) and ss and 100 °C (80%), were:

| Change from the previous cell | 0 °C, 60% | 100 °C, 80% |
|---|---|---|
| none | 317.3 ps | 238.0 ps |
| q pull-down 2 µm | 310.5 ps | 244.2 ps |
| latch PMOS 4 µm | 304.2 ps | 229.5 ps |
| both | 297.4 ps | 234.8 ps |
| both, latch tail 8 µm | 285.1 ps | 227.1 ps |
| q pull-down 2 µm, latch PMOS 5 µm, latch tail 10 µm (kept) | 266.8 ps | 219.8 ps |
| q pull-down 2 µm, latch PMOS 6 µm, latch tail 10 µm | 260.2 ps | 217.8 ps |

The 6 µm latch gained only 6 ps more, so 5 µm was kept.

## Result

All figures are from the schematic, with `signoff sim signoff/dapod.toml slicer` at the corner named, about 7 CPU seconds a run.

| resolve_ps, current cell | 60% of VDDQ | 70% | 80% |
|---|---|---|---|
| ss (limit 312.5 ps) | 245.5 | 215.9 | 219.8 |
| ss at 0 °C | 266.8 | 214.0 | 236.3 |
| tt | 181.1 | – | 178.7 |
| ff | 138.9 | 137.0 | 142.6 |
| ff at 100 °C, VDD 1.71 V, VDDQ 1.14 V | 169.9 | 162.1 | 164.3 |

With 20 mismatch samples at tt (`--samples 20`) the worst resolve_ps is 217.3 ps at 60% and 221.4 ps at 80%, against 247 ps before. At ss, which no row asks with samples, the worst of 20 is 290.5 ps at 60% (previously 327.9 ps, over the limit) and 287.0 ps at 80%. The offset and the input capacitance did not move (see the note on the offset bench): 3σ is 25.0 mV at 60% and 30.8 mV at 80%, and the input is at most 14.7 fF.
