import sys
from schlib import Sheet, fmt

BASE_PU = 93
BASE_PD = 100
RLSB_PU = float(sys.argv[3]) if len(sys.argv) > 3 else 21420.0
RLSB_PD = float(sys.argv[4]) if len(sys.argv) > 4 else 28250.0
WIDTHS = [0.35, 0.69, 1.41, 2.85, 5.73]


def weff(w):
    return w - 0.001 - 0.0672 * max(0.69 - w, 0)


def head(w):
    return 345.8312 / (weff(w) + 0.1558)


def geometry(r):
    # smallest kit width with head under 30% of the resistor and body at least 1 um long
    for w in WIDTHS:
        length = (r - head(w)) * weff(w) / 325.0 - 0.247
        if head(w) <= 0.3 * r and length >= 1.0:
            return w, round(length, 2), head(w) / r
    raise SystemExit(f"no geometry for {r}")


s = Sheet()
ports = [("iopin", "pad"), ("ipin", "dp_n"), ("ipin", "dn")]
ports += [("ipin", f"pu_trim{i}") for i in range(6)] + [("ipin", f"pd_trim{i}") for i in range(6)]
ports += [("ipin", "half"), ("ipin", "pu_en"), ("ipin", "pd_en"), ("iopin", "VDD"), ("iopin", "VDDQ"), ("iopin", "VSS")]
for i, (kind, net) in enumerate(ports):
    s.pin(kind, -1000, i * 40, net)

# shared gating: dp_gated high turns pull-ups on, dn_gated_b low turns pull-downs on
s.inv("pue", -600, 0, "pu_en", "pu_en_b", 0.42, 0.84, note="static enable")
s.nor2("dpg", -600, 300, "dp_n", "pu_en_b", "dp_gated", 1.5, 6, note="Wp=6 stacked: drives eight finger gates")
s.nand2("dng", -600, 700, "dn", "pd_en", "dn_gated_b", 3, 3, note="Wn=3 stacked: drives eight finger gates")

# fingers: name, weight in LSB, pull-up PMOS count (W=0.56), pull-down NMOS count and length
fingers = [("base", (BASE_PU, BASE_PD), 2 * BASE_PU, BASE_PD, 0.15)]
fingers += [(f"t{i}", 2 ** i, 2 ** (i + 1), 2 ** i, 0.15) for i in range(6)]
fingers += [("half", 0.5, 1, 1, 0.3)]

# finger gate drive: NAND2 and NOR2 widths scaled with the finger gate load
def drive(weight):
    if weight >= 64:
        return 6.0, 1.5
    if weight >= 32:
        return 2.0, 0.5
    if weight >= 16:
        return 1.0, 0.42
    return 0.5, 0.42

x = 0
for k, (name, weights, pcount, ncount, nlength) in enumerate(fingers):
    weight_pu, weight_pd = weights if isinstance(weights, tuple) else (weights, weights)
    weight = weight_pd
    big, small = drive(weight)
    # base finger follows the shared gating; trims add their own bit
    if name != "base":
        trim_pu = "half" if name == "half" else f"pu_trim{name[1]}"
        trim_pd = "half" if name == "half" else f"pd_trim{name[1]}"
        s.inv(f"tb{name}", x, -700, trim_pd, f"pd_trim_b_{name}", 0.42, 0.42, note="static, minimum")

    # pull-up: NAND2 gate drive, PMOS finger, series poly resistor
    if name == "base":
        s.inv(f"gp{name}", x, -300, "dp_gated", f"gp_{name}", big, big,
              note=f"W={fmt(big)}: edge on {fmt(0.56 * pcount)} um of PMOS gate")
    else:
        s.nand2(f"gp{name}", x, -300, "dp_gated", trim_pu, f"gp_{name}", big, big,
                note=f"W={fmt(big)}: edge on {fmt(0.56 * pcount)} um of PMOS gate")
    s.mos("p", f"MPU{name}", x, 100, f"np_{name}", f"gp_{name}", "VDDQ", "VDDQ", 0.56, mult=pcount,
          note=f"{pcount} x W=0.56: {fmt(weight_pu)} LSB, Ron ratio fixed by count")
    r = RLSB_PU / weight_pu if name != "half" else RLSB_PU
    w, length, frac = geometry(r)
    if name == "half":
        s.res_high(f"RPU{name}a", x, 300, f"np_{name}", f"rp_{name}", "VSS", w, length, note="two LSB resistors in series: half weight")
        s.res_high(f"RPU{name}b", x + 200, 300, f"rp_{name}", "pad", "VSS", w, length)
    else:
        s.res_high(f"RPU{name}", x, 300, f"np_{name}", "pad", "VSS", w, length,
                   note=f"{r:.0f} ohm at tt, head {100 * frac:.0f}%")

    # pull-down: poly resistor, NMOS finger, NOR2 gate drive
    r = RLSB_PD / weight if name != "half" else RLSB_PD
    w, length, frac = geometry(r)
    if name == "half":
        s.res_high(f"RPD{name}a", x, 500, "pad", f"rn_{name}", "VSS", w, length, note="two LSB resistors in series: half weight")
        s.res_high(f"RPD{name}b", x + 200, 500, f"rn_{name}", f"nn_{name}", "VSS", w, length)
    else:
        s.res_high(f"RPD{name}", x, 500, "pad", f"nn_{name}", "VSS", w, length,
                   note=f"{r:.0f} ohm at tt, head {100 * frac:.0f}%")
    note = f"{ncount} x W=0.42: {fmt(weight)} LSB" if name != "half" else "L=0.3: near half the LSB Ron"
    s.mos("n", f"MPD{name}", x, 700, f"nn_{name}", f"gn_{name}", "VSS", "VSS", 0.42, nlength, mult=ncount, note=note)
    if name == "base":
        s.inv(f"gn{name}", x, 900, "dn_gated_b", f"gn_{name}", big / 2, big,
              note=f"Wn={fmt(big / 2)}: edge on {fmt(0.42 * ncount)} um of NMOS gate")
    else:
        s.nor2(f"gn{name}", x, 900, "dn_gated_b", f"pd_trim_b_{name}", f"gn_{name}", small, big,
               note=f"Wp={fmt(big)} stacked: edge on {fmt(0.42 * ncount)} um of NMOS gate")

    # wire loads
    s.cap(f"Cgp{name}", x + 600, -300, f"gp_{name}", "VSS", "2f" if weight >= 16 else "1f")
    s.cap(f"Cgn{name}", x + 600, 900, f"gn_{name}", "VSS", "2f" if weight >= 16 else "1f")
    x += 1000

for i, (net, value) in enumerate([("dp_gated", "8f"), ("dn_gated_b", "8f"), ("pad", "10f"), ("pu_en", "4f"), ("pd_en", "4f")]):
    s.cap(f"Cw{i}", -600 + 150 * i, 1200, net, "VSS", value)
s.write(sys.argv[1])
