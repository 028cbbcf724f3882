# Input pair of the ZQ comparator

Both comparator inputs sit at VDDQ/2, 0.57 to 0.63 V over the corners. The first cut of zq_comp had a
pfet_01v8 input pair (W = 8 µm, L = 2 µm) with resistor loads to VSS, chosen for the headroom a pmos pair
has at a low common mode. It did not conduct: in an operating point at tt with both inputs at 0.6 V the
pair's threshold was 1.04 V, the tail node sat at 1.71 V, and the loads read 13 mV. A single device of
that size at |Vgs| = 1.2 V carries 4.7 µA. The standard pmos has a threshold near 1 V at long channel in
this kit ('Standard PMOS at long channel in the starving path' found the same at L = 0.5 µm).

pfet_01v8_lvt would conduct (0.48 V threshold at L = 2 µm), but its mismatch coefficient is 10.9 mV·µm
against 5.5 mV·µm for nfet_01v8_lvt, so it needs four times the area for the same offset.

The preamplifier now has an nfet_01v8_lvt pair with loads to VDD. Its threshold at L = 2 µm is 0.46 V at
tt and 0.42 V at ss (100 °C). With the gates at VDDQ/2 the common source sits near 0.1 V, so the tail
mirror runs close to triode (about 130 µA at tt against the 200 µA it is sized for); the current matters
little, because the gain is set by the load drop over the pair's gm/Id. The outputs rest near 1.25 V,
which suits an nmos StrongARM latch.
