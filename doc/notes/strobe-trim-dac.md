# Starving-current trim of dly_bias

dly_bias's loop holds one fixed reference current, and the trim switches groups of identical units onto
the node that feeds the output cascodes: a base of 130 units with bits of 5, 10, 20 and 40, and three
ranges switched in beside it (80 units with bits of 3, 6, 12, 24; 128 with 5, 10, 20, 40; 208 with 8, 16,
32, 64), on with trim4 or trim5, with trim5, and with both. The current goes as about (5, 8, 13, 21) ×
(26 + trim3..0), so each range starts one step above the top of the range below, and the whole trim
spans about 6.4:1. Trim 63 is the most current. The cell, its figures at the corners and crossings and
the reasons for it are in the note "dly_bias: trim steps without upsets, and a loop that regulates
everywhere".

## Span and step

Operating-point sweeps of all 64 codes (scratch deck, schematic), the stage current read from a
full-size MNB and MPB with their drains 0.9 V from their sources:

| Corner | bias_n side: trim 0 to 63 | span | largest step | bias_p side: trim 0 to 63 | span | largest step |
|---|---|---|---|---|---|---|
| tt | 1.90 to 12.27 mA | 6.45 | 3.80% | 2.38 to 12.56 mA | 5.27 | 3.42% |
| ss | 1.57 to 10.09 mA | 6.41 | 3.79% | 1.98 to 10.51 mA | 5.29 | 3.43% |
| ff | 2.25 to 14.48 mA | 6.44 | 3.79% | 2.88 to 14.94 mA | 5.18 | 3.39% |

Every code is above the one below it at all three corners and at the four crossings.

## Earlier cells

The cell before this one switched the loop's reference resistor with trim5..4 (RS1 to RS3 beside RS)
and 25 to 40 output fingers with trim3..0; a step across a range then moved the output the wrong way by
about −37% or +60% until the loop caught up (DR-31). Its earlier forms:

- A 5-bit linear DAC with one range bit (base of 25 fingers, RS2 raising the range 2.29 times) spanned 4.6 to 4.8:1 on the bias_n side but only 3.6 to 3.8:1 on the bias_p side, and the range joint went 2 to 5% backwards. bias_p was then made by an NMOS copy of the bias_n diode into a PMOS diode: the copy's drain sat at VDD minus the PMOS diode's drop, 0.5 V above the diode it copied, so at low currents it carried 30% more. A cascode on the copy with its gate at 2/3 VDD fixed the bottom but starved the top (4.1 against 5.1 mA at ss). The second DAC, copied at the reference, where the error is the same at every trim, replaced both.
- After the range was scaled up for the ss master, the bias_n side went 4 to 5% backwards at the top range joint: the PMOS fingers (W = 4, L = 1) and their W = 1 switches ran out of headroom under bias_n at 1.2 V. Fingers of W = 8 and switches of W = 2 a finger cured it.
- The ranges were set from the sweeps (RS1 to RS3 lengths of 75.6, 44.9 and 25.8 um against RS at 50 um); resistor heads make the conductances depart from their lengths, so the lengths are not in the ideal ratios.
