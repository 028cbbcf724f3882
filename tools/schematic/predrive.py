import sys
from schlib import Sheet

s = Sheet()
ports = [("ipin", "din"), ("ipin", "wr_en"), ("ipin", "term4"), ("ipin", "term2"), ("ipin", "term1"),
         ("opin", "dx"), ("opin", "pu_en_a"), ("opin", "pu_en_b"), ("opin", "pu_en_c"),
         ("iopin", "VDD"), ("iopin", "VSS")]
for i, (kind, net) in enumerate(ports):
    s.pin(kind, -600, i * 40, net)

# data: dx = not din while writing, low while reading (pull-ups held on by their enables)
s.inv("in", 0, 0, "din", "din_b", 1, 2, note="W=1/2: light load on the serialiser")
s.nand2("gate", 400, 0, "din_b", "wr_en", "dx_b", 4, 4, note="W=4: fanout 3 into the output inverter")
s.inv("out", 1000, 0, "dx_b", "dx", 12, 24, note="W=12/24: drives 14 leg input inverters")

# termination enables: legs 2,3 on term4; leg 1 adds term2; leg 0 adds term1
s.nor2("c", 0, 600, "wr_en", "term4", "pu_en_c_b", 0.42, 0.84, note="static, minimum")
s.inv("c", 400, 600, "pu_en_c_b", "pu_en_c", 0.42, 0.84)
s.nor2("b", 800, 600, "pu_en_c", "term2", "pu_en_b_b", 0.42, 0.84, note="static, minimum")
s.inv("b", 1200, 600, "pu_en_b_b", "pu_en_b", 0.42, 0.84)
s.nor2("a", 1600, 600, "pu_en_b", "term1", "pu_en_a_b", 0.42, 0.84, note="static, minimum")
s.inv("a", 2000, 600, "pu_en_a_b", "pu_en_a", 0.42, 0.84)

for i, (net, value) in enumerate([("din_b", "1f"), ("dx_b", "3f"), ("dx", "30f"), ("pu_en_a", "4f"),
                                  ("pu_en_b", "4f"), ("pu_en_c", "6f")]):
    s.cap(f"C{i + 1}", 1400 + 150 * i, 0, net, "VSS", value)
s.write(sys.argv[1])
