# Slicer offset at 80% of VDDQ

With a first-stage tail of W = 3 µm and an 8 µm input pair, bench/slicer.py passed at 60% of VDDQ on ten mismatch seeds at tt, but at 80% eight of twenty seeds gave a wrong decision (q never moved) and ngspice reported the failed measures. A staircase run (DQ stepped by 2 mV a clock around VREF, tt) put the offset of five of those seeds at +28, −26, −16, −10 and +14 mV at 80%, against −5.7 mV mean and 7.2 mV standard deviation at 60%.

At 80% the input pair runs at a large overdrive, so its gm/I is low and fp and fn fall fast. The first stage then has little gain by the time the latch takes over, and the latch's own mismatch dominates. A narrower tail (W = 2 µm) limits the current at the top of the input range, which lowers the pair's overdrive and raises its gain. A 1.5 µm tail did better still on offset but took 309 ps at ss and 60% of VDDQ, and 1 µm took 362 ps, so 2 µm was kept (284 ps). The input pair was then widened from 8 to 10 µm, which the input capacitance allows (12.9 fF at ss, see the receive path note), for a little less offset at both ends of the range.
