import sys
from schlib import Sheet

s = Sheet()
for i, (kind, net) in enumerate([("ipin", "d0"), ("ipin", "d1"), ("ipin", "clk"), ("ipin", "clkb"),
                                 ("opin", "q"), ("iopin", "VDD"), ("iopin", "VSS")]):
    s.pin(kind, -400, i * 40, net)

# latch 0: d0, transparent while clk is low, holds through clk high
s.clkinv("f0", 0, 0, "d0", "x0", "clkb", "clk", 0.84, 1.68, note="W=0.84/1.68: stacked, fast enough at ss")
s.inv("l0", 0, 450, "x0", "y0", 0.84, 1.68, note="W=0.84/1.68: drives mux input and keeper")
s.clkinv("k0", 0, 700, "y0", "x0", "clk", "clkb", 0.42, 0.42, note="minimum keeper, off while the latch is open")

# latch 1a: d1, transparent while clk is low
s.clkinv("f1", 600, 0, "d1", "x1", "clkb", "clk", 0.84, 1.68, note="W=0.84/1.68: as latch 0 for equal setup")
s.inv("l1", 600, 450, "x1", "y1", 0.84, 1.68, note="W=0.84/1.68: drives latch 1b")
s.clkinv("k1", 600, 700, "y1", "x1", "clk", "clkb", 0.42, 0.42, note="minimum keeper")

# latch 1b: transparent while clk is high, holds d1 through clk low
s.clkinv("f2", 1200, 0, "y1", "x2", "clk", "clkb", 0.84, 1.68, note="W=0.84/1.68: settles within clk high")
s.inv("l2", 1200, 450, "x2", "y2", 0.84, 1.68, note="W=0.84/1.68: drives mux input and keeper")
s.clkinv("k2", 1200, 700, "y2", "x2", "clkb", "clk", 0.42, 0.42, note="minimum keeper")

# mux: y0 while clk is high, y2 while clk is low
s.clkinv("m0", 1800, 0, "y0", "m", "clk", "clkb", 1.26, 2.52, note="W=1.26/2.52: clock-to-q path")
s.clkinv("m1", 1800, 450, "y2", "m", "clkb", "clk", 1.26, 2.52, note="W=1.26/2.52: same as the other half")
s.inv("q", 1800, 900, "m", "q", 1.68, 3.36, note="W=1.68/3.36: drives a next ser_mux2 or the predrive")

# wire loads
for i, (net, value) in enumerate([("x0", "1f"), ("x1", "1f"), ("x2", "1f"), ("y0", "2f"), ("y1", "2f"),
                                  ("y2", "2f"), ("m", "1f"), ("q", "3f"), ("clk", "4f"), ("clkb", "4f")]):
    s.cap(f"C{i + 1}", 2400 + 150 * i, 0, net, "VSS", value)
s.write(sys.argv[1])
