import sys
from schlib import Sheet

METAL = sys.argv[2] if len(sys.argv) > 2 else "130f"
s = Sheet()
for i, (kind, net) in enumerate([("iopin", "pad"), ("iopin", "core"), ("iopin", "VDDQ"), ("iopin", "VSS")]):
    s.pin(kind, -400, i * 40, net)

# clamps to both rails: 2 x 20 um stripes each
s.diode("D1", 0, 0, "pad", "VDDQ", "diode_pd2nw_05v5", 40, 44, note="area 40, perim 44: p+ in n-well to VDDQ")
s.diode("D2", 300, 0, "VSS", "pad", "diode_pw2nd_05v5", 40, 44, note="area 40, perim 44: n+ in p-well to VSS")

# pad metal to substrate, sized so the pad totals 200 fF at VDDQ/2 (typical corner)
s.cap("C1", 600, 0, "pad", "VSS", METAL, label="pad metal load")

# metal-4 strap from the pad to the driver and receiver taps
s.res_metal("R1", 900, 0, "pad", "core", 10, 20, note="W=10 L=20 metal 4: about 0.1 ohm strap")
s.write(sys.argv[1])
