v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe to clk and clkb: an inverter against an always-on pass gate, cross-coupled keepers, equal final buffers} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -350 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 -300 0 0 {name=p3 lab=clkb}
C {devices/iopin.sym} -400 -250 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4: 2x nfet for equal edges} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: first stage, drives one buffer} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1.2: always on, sized so b and a cross together} 440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 W=3.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=3.5: always on, passes the high level} 440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l14 lab=b}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l15 lab=in}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: weak, pulls b opposite to a} 840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: weak, pulls b opposite to a} 840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: weak, pulls a opposite to b} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l27 lab=a}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: weak, pulls a opposite to b} 1240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l30 lab=a}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M9 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8: drives a slicer clock and wire in 30 ps} 1640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l35 lab=clk}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4: half the pfet for equal edges} 1640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=8: equal to M9} 2040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l41 lab=b}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l43 lab=clkb}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4: equal to M10} 2040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l45 lab=b}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 0 100 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 70 0 1 {name=l49 lab=a}
C {devices/lab_pin.sym} 0 130 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 200 100 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 70 0 1 {name=l51 lab=b}
C {devices/lab_pin.sym} 200 130 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 400 100 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 70 0 1 {name=l53 lab=clk}
C {devices/lab_pin.sym} 400 130 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 600 100 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 70 0 1 {name=l55 lab=clkb}
C {devices/lab_pin.sym} 600 130 0 1 {name=l56 lab=VSS}
