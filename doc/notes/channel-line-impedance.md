# Line impedance with the skin branches

The first cut set the inductance and capacitance for 40 ohm and 6.84 ps/mm with no loss branches (0.2734 nH/mm, 0.1709 pF/mm). Evaluating the per-mm impedance of the finished section showed 42.2 ohm and 7.23 ps/mm at 800 MHz. The skin branches carry the internal inductance that goes with skin loss, and with a skin coefficient this large it adds about 10% to the inductance at 800 MHz.

We solved for the inductance and capacitance that give 40 ohm and 6.84 ps/mm at 800 MHz with the branches in place (0.2430 nH/mm, 0.1706 pF/mm) and re-tuned the skin coefficient for 3.0 dB (0.1665 Ω/mm at 1 GHz).
