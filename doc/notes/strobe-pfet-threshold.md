# Standard PMOS at long channel in the starving path

dly_bias first set the current with pfet_01v8 devices at L = 0.5 µm. With a 3 kohm set resistor and VDD/3 across it, the loop drove bias_p to 55 mV and still could not reach the set current. A DC sweep at tt (W = 10 µm, |Vds| = 0.9 V) gave 0.6 µA at |Vgs| = 0.9 V and 408 µA at 1.8 V for L = 0.5 µm, against 88 µA and 1.5 mA at L = 0.15 µm: the standard PMOS has a threshold near 1 V at that length. pfet_01v8_lvt at L = 0.5 µm gives 143 µA at 0.9 V.

The starving PMOS of dly_stage, the current-setting and mirror devices of dly_bias and its amplifier now use pfet_01v8_lvt (its minimum length is 0.35 µm). The stage switch MPS stays pfet_01v8 at L = 0.15 µm.
