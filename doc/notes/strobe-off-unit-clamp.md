# Floating bottom plate of an off delay unit

The first dly_stage prototype grounded each MIM unit through an NMOS switch under the cap and left the bottom plate floating when the unit was off. After a long idle the floating plate leaks to ground. On the first falling edge of a stage whose output rests high, the plate is pushed below ground, the switch drain junction clamps it, and the off unit loads the stage almost as if it were on. In a prototype line of eight stages at tt, simulated from a scratch deck that is not kept, the first edge after idle was 227 ps later than the later edges at code 0.

Each unit now has a minimum PMOS (MV_k, gate sel_k) from the bottom plate to the stage output. With sel_k = 0 it shorts the cap, so the plate follows the output down to about one PMOS threshold and is never pushed below ground. With sel_k = 1 its gate is at VDD and it is off. A transmission gate on the top plate was also tried; it needs an inverter per unit, four devices instead of two, and made the line transient three times slower to simulate.
