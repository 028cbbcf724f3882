# dly_line supply port lost in ngspice

The first dly_line listed its ports as in, out, sel0 to sel159, bias_p, bias_n, VDD, VSS (166 ports). Every stage of the line sat at 0 V in the operating point of the delay testbench, while the dummy stages of dqs_load, the same cell, worked. `listing e` showed the stage PMOS bodies and sources connected to a node named `{vdd}`: ngspice 45 keeps only about the first hundred ports of a subcircuit as nodes, and a later port whose name matches a parameter (the corner header sets `.param vdd`) is replaced by that parameter. Bisecting the port count on a test subcircuit gave correct mapping at 96 ports and the fault at 104; the length of the header line does not matter.

dly_line now lists bias_p, bias_n, VDD and VSS before the selects: `.subckt dly_line in out bias_p bias_n VDD VSS sel0 ... sel159`. Every instance of the line must use that order. Any other subcircuit with more than about 96 ports needs its supplies early in the list for the same reason.
