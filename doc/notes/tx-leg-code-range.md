# Pull-up code range of the POD leg

The first pod_leg had the same base finger (100 LSB) for the pull-up and the pull-down. bench/leg_search.py put the pull-up at code 2 at ff (VDDQ 1.26 V, 0 °C), 24 at tt and 45 at ss, so only two codes were left at the low end. The PMOS spread from ss to ff is larger than the poly spread that dominates each finger, so the pull-up needs more range towards strong silicon than the pull-down.

The pull-up base finger was cut to 93 LSB (186 PMOS of W=0.56 and a shorter resistor). The pull-up codes are now 9, 31 and 53 at ff, tt and ss, and the pull-down codes 9, 29 and 55 (schematic, leg_search runs at each corner). The largest step is 1.17% (pull-up at ff).

## Why every finger has its own resistor

A single series resistor shared by all fingers of a leg was rejected on arithmetic with the device spreads measured at the three corners (not simulated as a leg). At ss the resistor and the transistors are both high, so the fixed resistor takes more of the 240 ohm and the transistors must cover a wider ratio. For the NMOS (1.9 times from ss to ff at VDDQ/2) the step at ff came to 1.4 to 1.5% with only two codes spare, against the 1.5% limit. With a resistor in each finger every finger scales alike, the spread of a finger is the weighted spread of poly and transistor, and the step stays near 1%.

Binary fingers built as parallel copies of the LSB resistor would have put about 0.6 pF of poly on the pad over seven legs. The larger fingers instead use wider and shorter res_high_po, chosen so that the head is at most 30% of each resistor. The heads are counted in every value.
