* Bench DRAM pin: 1.0 pF, 60 ohm write termination to VDDQ, 34 ohm read driver
* Bench equipment, not IP. odt and en are 0/1 control voltages from the bench; src swings 0 to VDDQ
* with 60 ps edges. The 34 ohm Thevenin source equals a 34 ohm pull-up or pull-down, and en=0 leaves
* the pin undriven. A read ends with a half-clock postamble: the bench holds DQS_t low for one UI after
* its last falling edge and then takes en low on DQS and DQ together, so no strobe edge follows the data.
.subckt dram_pin pin src odt en vddq vss
Cpin pin vss 1.0p
Bterm vddq pin I = v(odt) * (v(vddq) - v(pin)) / 60
Bdrive src pin I = v(en) * (v(src) - v(pin)) / 34
.ends dram_pin
