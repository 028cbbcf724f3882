# Lane: ngspice set-up time and memory

The first whole-slice deck (about 4,600 kit devices and three channels) was still expanding its netlist after five CPU minutes and had grown past 4 GB. The kit's transistor models sit inside a subcircuit for every device, each with its own copy of some sixty binned model cards, and ngspice's default handling copies and searches them per instance. A flat deck of 800 nfet_01v8 took 18 s at 0.8 GB; the same deck took 2.7 s with `set ngbehavior=hs`, which selects the reduced-memory handling of such subcircuit models, and gave the same operating point on a pod_leg to seven digits. Fix: every lane run folder gets a `.spiceinit` with that line.

The first transient also kept every node of the slice in memory, and grew to 6.7 GB. Fix: the deck saves only the vectors that the measurements read.
