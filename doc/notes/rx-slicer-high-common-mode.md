# Double-tail slicer wrong at 80% of VDDQ

The first double-tail trial (first-stage tail W = 8 µm, latch clock inverter W = 2/1 µm) resolved correctly at 60% of VDDQ at ss but gave the wrong sign at 80%. At 0.91 V the input pair pulled fp and fn to ground within about 50 ps, before the delayed latch tail had turned on, so both reset devices let go together and the latch decided on noise.

The first-stage tail was cut to W = 3 µm (later 2 µm, see the note on offset at 80% of VDDQ), which limits the current at the top of the input range, and the latch clock inverter is W = 4/2 µm so the latch tail turns on earlier. Both signs then resolve at 60, 70 and 80% of VDDQ at ss and at 60 and 80% at ff (bench/slicer_tb.sp, schematic).
