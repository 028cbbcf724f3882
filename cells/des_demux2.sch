v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:2 latch deserialiser: q0 is d sampled at clk falling, q1 d at the next clk rising; both change after clk rises} -400 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -750 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -400 -700 0 0 {name=p3 lab=clkb}
C {devices/opin.sym} -400 -650 0 0 {name=p4 lab=q0}
C {devices/opin.sym} -400 -600 0 0 {name=p5 lab=q1}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -500 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: input pass gate, small clock load} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=clkb}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=x1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, 2x for the high level} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l6 lab=x1}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: 2x nfet for equal edges} 440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=x1}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=y1}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: drives the next pass gate} 440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l13 lab=x1}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l14 lab=y1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 840 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l17 lab=y1}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l19 lab=k1u}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l21 lab=clkb}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l22 lab=k1u}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l26 lab=x1}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l27 lab=k1d}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 100 0 0 {name=l29 lab=y1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l30 lab=k1d}
C {devices/lab_pin.sym} 820 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: input pass gate, small clock load} 1640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l34 lab=y1}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l35 lab=x2}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, 2x for the high level} 1640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l37 lab=clkb}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l38 lab=x2}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l39 lab=y1}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: 2x nfet for equal edges} 2040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l41 lab=x2}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l43 lab=q1}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: drives the next pass gate} 2040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l45 lab=x2}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l46 lab=q1}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -650 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 2440 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l49 lab=q1}
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l51 lab=k2u}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 2440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l53 lab=clk}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l54 lab=k2u}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l55 lab=x2}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 2440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l57 lab=clkb}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l58 lab=x2}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l59 lab=k2d}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 2440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l61 lab=q1}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l62 lab=k2d}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: input pass gate, small clock load} 3240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l65 lab=clk}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l66 lab=d}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l67 lab=x3}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, 2x for the high level} 3240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l69 lab=clkb}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l70 lab=x3}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l71 lab=d}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: 2x nfet for equal edges} 3640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l73 lab=x3}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l75 lab=y3}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: drives the next pass gate} 3640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l77 lab=x3}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l78 lab=y3}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -650 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 4040 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -650 0 0 {name=l81 lab=y3}
C {devices/lab_pin.sym} 4020 -680 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 4020 -620 0 1 {name=l83 lab=k3u}
C {devices/lab_pin.sym} 4020 -650 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 4040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l85 lab=clk}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l86 lab=k3u}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l87 lab=x3}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -150 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 4040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l89 lab=clkb}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l90 lab=x3}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l91 lab=k3d}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 100 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 4040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l93 lab=y3}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l94 lab=k3d}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -150 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: input pass gate, small clock load} 4840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 -150 0 0 {name=l97 lab=clkb}
C {devices/lab_pin.sym} 4820 -180 0 1 {name=l98 lab=y3}
C {devices/lab_pin.sym} 4820 -120 0 1 {name=l99 lab=x4}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -400 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, 2x for the high level} 4840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l102 lab=x4}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l103 lab=y3}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -400 0 0 {name=M43 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: 2x nfet for equal edges} 5240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=l105 lab=x4}
C {devices/lab_pin.sym} 5220 -430 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 5220 -370 0 1 {name=l107 lab=y4}
C {devices/lab_pin.sym} 5220 -400 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -150 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: drives the next pass gate} 5240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5180 -150 0 0 {name=l109 lab=x4}
C {devices/lab_pin.sym} 5220 -180 0 1 {name=l110 lab=y4}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 5220 -150 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -650 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 5640 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5580 -650 0 0 {name=l113 lab=y4}
C {devices/lab_pin.sym} 5620 -680 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 5620 -620 0 1 {name=l115 lab=k4u}
C {devices/lab_pin.sym} 5620 -650 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -400 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 5640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5580 -400 0 0 {name=l117 lab=clkb}
C {devices/lab_pin.sym} 5620 -430 0 1 {name=l118 lab=k4u}
C {devices/lab_pin.sym} 5620 -370 0 1 {name=l119 lab=x4}
C {devices/lab_pin.sym} 5620 -400 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -150 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 5640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5580 -150 0 0 {name=l121 lab=clk}
C {devices/lab_pin.sym} 5620 -180 0 1 {name=l122 lab=x4}
C {devices/lab_pin.sym} 5620 -120 0 1 {name=l123 lab=k4d}
C {devices/lab_pin.sym} 5620 -150 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5600 100 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 5640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5580 100 0 0 {name=l125 lab=y4}
C {devices/lab_pin.sym} 5620 70 0 1 {name=l126 lab=k4d}
C {devices/lab_pin.sym} 5620 130 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 5620 100 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -150 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: input pass gate, small clock load} 6440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6380 -150 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 6420 -180 0 1 {name=l130 lab=y4}
C {devices/lab_pin.sym} 6420 -120 0 1 {name=l131 lab=x5}
C {devices/lab_pin.sym} 6420 -150 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -400 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, 2x for the high level} 6440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6380 -400 0 0 {name=l133 lab=clkb}
C {devices/lab_pin.sym} 6420 -430 0 1 {name=l134 lab=x5}
C {devices/lab_pin.sym} 6420 -370 0 1 {name=l135 lab=y4}
C {devices/lab_pin.sym} 6420 -400 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -400 0 0 {name=M53 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: 2x nfet for equal edges} 6840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6780 -400 0 0 {name=l137 lab=x5}
C {devices/lab_pin.sym} 6820 -430 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 6820 -370 0 1 {name=l139 lab=y5}
C {devices/lab_pin.sym} 6820 -400 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6800 -150 0 0 {name=M54 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: drives the next pass gate} 6840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6780 -150 0 0 {name=l141 lab=x5}
C {devices/lab_pin.sym} 6820 -180 0 1 {name=l142 lab=y5}
C {devices/lab_pin.sym} 6820 -120 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 6820 -150 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -650 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 7240 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7180 -650 0 0 {name=l145 lab=y5}
C {devices/lab_pin.sym} 7220 -680 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 7220 -620 0 1 {name=l147 lab=k5u}
C {devices/lab_pin.sym} 7220 -650 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -400 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 7240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7180 -400 0 0 {name=l149 lab=clk}
C {devices/lab_pin.sym} 7220 -430 0 1 {name=l150 lab=k5u}
C {devices/lab_pin.sym} 7220 -370 0 1 {name=l151 lab=x5}
C {devices/lab_pin.sym} 7220 -400 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -150 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the latch holds} 7240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7180 -150 0 0 {name=l153 lab=clkb}
C {devices/lab_pin.sym} 7220 -180 0 1 {name=l154 lab=x5}
C {devices/lab_pin.sym} 7220 -120 0 1 {name=l155 lab=k5d}
C {devices/lab_pin.sym} 7220 -150 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7200 100 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper, minimum width} 7240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7180 100 0 0 {name=l157 lab=y5}
C {devices/lab_pin.sym} 7220 70 0 1 {name=l158 lab=k5d}
C {devices/lab_pin.sym} 7220 130 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 7220 100 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -400 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: restores the polarity of q0} 8040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7980 -400 0 0 {name=l161 lab=y5}
C {devices/lab_pin.sym} 8020 -430 0 1 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 8020 -370 0 1 {name=l163 lab=q0}
C {devices/lab_pin.sym} 8020 -400 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8000 -150 0 0 {name=M62 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: as the latch outputs} 8040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 7980 -150 0 0 {name=l165 lab=y5}
C {devices/lab_pin.sym} 8020 -180 0 1 {name=l166 lab=q0}
C {devices/lab_pin.sym} 8020 -120 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 8020 -150 0 1 {name=l168 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l169 lab=y1}
C {devices/lab_pin.sym} 0 430 0 1 {name=l170 lab=VSS}
C {devices/capa.sym} 200 400 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 370 0 1 {name=l171 lab=y3}
C {devices/lab_pin.sym} 200 430 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 400 400 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 370 0 1 {name=l173 lab=y4}
C {devices/lab_pin.sym} 400 430 0 1 {name=l174 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l175 lab=q0}
C {devices/lab_pin.sym} 600 430 0 1 {name=l176 lab=VSS}
C {devices/capa.sym} 800 400 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 370 0 1 {name=l177 lab=q1}
C {devices/lab_pin.sym} 800 430 0 1 {name=l178 lab=VSS}
