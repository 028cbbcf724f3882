# Slicer slower once junction areas were in

A hand netlist of the double-tail slicer without drain and source areas resolved in about 217 ps at ss. The same circuit drawn as cells/slicer.sch, with the kit symbol's junction areas and the wire loads, took 302 ps at 60% of VDDQ, only 10 ps inside the 312 ps limit. Most of the difference was the drain junction of the 8 µm input devices on fp and fn.

The input devices now have two fingers (nf = 2), which halves the drain area on fp and fn, and the latch tail and latch pfets were widened (6 and 3 µm). The result was 250 to 260 ps at ss over 60 to 80% of VDDQ, before the tail was narrowed for offset (see the note on offset at 80% of VDDQ). Wider output drivers (4 and 2.5 µm) were tried and loaded the latch nodes enough to cost 15 ps at 80%, so they were not kept.
