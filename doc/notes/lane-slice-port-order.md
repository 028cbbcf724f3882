# Lane: slice supply ports behind the selects

The slice subcircuit carries the 160 delay selects as ports. The strobe-line bench showed that ngspice mapped a supply port wrongly when it came after a long port list (a port named VDD was taken for the header's `.param vdd`, and every stage sat at 0 V). Fix: the slice and the delay line list their supply and bias ports first, ahead of the selects.
