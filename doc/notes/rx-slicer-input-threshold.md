# Slicer input pair below threshold

The first slicer used a plain StrongARM with an nfet_01v8 input pair (W = 4 µm, L = 0.25 µm). In bench/slicer_tb.sp at tt with the inputs at 60% of VDDQ (0.72 V) q never resolved within the clock period. A DC sweep of the device gave about 9 µA at 0.72 V gate voltage at tt and about 12 µA at 0.68 V at ss, so this device is hardly on over the bottom of the 60 to 80% input range.

The input pair is now nfet_01v8_lvt at L = 0.15 µm, which carries about 40 µA per 4 µm at 0.68 V at ss (DC operating point, schematic).
