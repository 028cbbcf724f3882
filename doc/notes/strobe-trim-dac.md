# Starving-current trim of dly_bias

dly_bias sets a reference current with its amplifier loop (VDD/3 across RS through the lvt finger MPF) and copies it through two 6-bit DACs: PMOS fingers into the bias_n diode (MND, 1/8 of the stage's MNB) and NMOS fingers, copied from the reference through MPR and MNR, out of the bias_p diode (MPD, 1/8 of MPB). trim3..0 switch 1, 2, 4 and 8 fingers beside 25 that are always on, so the current runs from 25 to 40 units in steps of 4.0 to 2.5%. trim5..4 pick one of four ranges about 1.62 times apart by switching RS1, RS2 and RS3 beside RS (RS1 on with either bit, RS2 with trim5, RS3 with both, through series switches, so no logic gates are needed). Each range starts about 2% above the top of the range below, so the trim is monotonic, and the whole trim spans about 6.5:1 (ideally 7:1). Trim 63 is the most current.

## Span and step

Operating-point sweeps of all 64 codes (scratch deck, schematic), the stage current read from a full-size MNB and MPB with their drains at VDD/2:

| Corner | bias_n side: trim 0 to 63 | span | largest step | bias_p side: trim 0 to 63 | span | largest step |
|---|---|---|---|---|---|---|
| tt | 1.83 to 12.6 mA | 6.9 | 3.95% | 2.30 to 12.8 mA | 5.6 | 3.62% |
| ss | 1.50 to 9.94 mA | 6.6 | 3.94% | 1.84 to 9.97 mA | 5.4 | 3.61% |
| ff | 2.37 to 15.9 mA | 6.7 | 3.95% | 3.07 to 16.5 mA | 5.4 | 3.59% |

Every code is above the one below it at all three corners. The bias_p side runs 20 to 30% above the bias_n side at the low trims and equal at the top, so its span is smaller.

## What failed first

- A 5-bit linear DAC with one range bit (base of 25 fingers, RS2 raising the range 2.29 times) spanned 4.6 to 4.8:1 on the bias_n side but only 3.6 to 3.8:1 on the bias_p side, and the range joint went 2 to 5% backwards. bias_p was then made by an NMOS copy of the bias_n diode into a PMOS diode: the copy's drain sat at VDD minus the PMOS diode's drop, 0.5 V above the diode it copied, so at low currents it carried 30% more. A cascode on the copy with its gate at 2/3 VDD fixed the bottom but starved the top (4.1 against 5.1 mA at ss). The second DAC, copied at the reference, where the error is the same at every trim, replaced both.
- After the range was scaled up for the ss master, the bias_n side went 4 to 5% backwards at the top range joint: the PMOS fingers (W = 4, L = 1) and their W = 1 switches ran out of headroom under bias_n at 1.2 V. Fingers of W = 8 and switches of W = 2 a finger cured it.
- The ranges were set from the sweeps (RS1 to RS3 lengths of 75.6, 44.9 and 25.8 um against RS at 50 um); resistor heads make the conductances depart from their lengths, so the lengths are not in the ideal ratios.
