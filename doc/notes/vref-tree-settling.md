# Reference tap tree: settling

The first reference cell used a seven-level binary tree of transmission gates (nfet lvt W=16, pfet lvt W=32 L=0.35 on every level), a ladder of 9.7 kohm and a 1.2 pF decap. At tt and VDDQ 1.2 V the code step from 0 to 73 took 51 ns to settle within 0.1% of VDDQ, and the step back to code 0 had not settled after 100 ns (schematic, `bench/vref_settle_tb.sp`).

The cause is the capacitance that a binary tree hangs on the ladder. Every internal node is always connected to one of its children, so all 76 internal nodes and 154 gates load the ladder taps. An ac run at code 0 showed 4.3 pF at vref besides the decap, and the settling tail had a time constant of about 25 ns. The gate capacitance and the on-resistance of a switch scale together with its width, so sizing alone could not fix it.

The cell now uses a two-level tree. Level A joins tap 8g+f to group node g on fine line f (80 switches, nfet lvt W=4, pfet lvt W=8 L=0.35), and level B joins one of ten group nodes to vref (nfet lvt W=8, pfet lvt W=16 L=0.35). The ladder is 8.8 kohm (W=5.73 L=0.75, two in parallel per unit). A one-switch-per-tap version settled as fast, but its 74 per-tap gates made the 128 operating points take 95 s, against one minute for the whole bench. The two-level cell settles in 44 ns at ss (VDDQ 1.14 and 1.26 V), 33 ns at tt and 25 ns at ff.
