v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Toggle flip-flop behind a two-inverter clock delay: master open while clk is low, slave open while clk is high; rst forces q low without a clock} -400 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -850 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -400 -800 0 0 {name=p3 lab=q}
C {devices/opin.sym} -400 -750 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -400 -700 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: clock buffer after the delay} 40 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l1 lab=cd2}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: half the pfet} 40 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l5 lab=cd2}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: drives four pass gates and keepers} 440 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l11 lab=cki}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: half the pfet} 440 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l13 lab=ckb}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l14 lab=cki}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: static, minimum width} 840 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l17 lab=rst}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l19 lab=rstb}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -650 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: static, minimum width} 840 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l21 lab=rst}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l22 lab=rstb}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: input pass gate} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l25 lab=ckb}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l26 lab=qb}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l27 lab=xm}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, 2x for the high level} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l29 lab=cki}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l30 lab=xm}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l31 lab=qb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: NAND pull-up} 440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l33 lab=xm}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l35 lab=ym}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: holds ym high in reset} 840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l37 lab=rstb}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l39 lab=ym}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: series pair, drives the slave} 440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l41 lab=xm}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l42 lab=ym}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l43 lab=nm}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: series pair} 440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 100 0 0 {name=l45 lab=rstb}
C {devices/lab_pin.sym} 420 70 0 1 {name=l46 lab=nm}
C {devices/lab_pin.sym} 420 130 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper} 1240 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l49 lab=ym}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l51 lab=mu}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the master holds} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l53 lab=ckb}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l54 lab=mu}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l55 lab=xm}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the master holds} 1240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l57 lab=cki}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l58 lab=xm}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l59 lab=md}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper} 1240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l61 lab=ym}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l62 lab=md}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: input pass gate, drives the output chain} 1640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l65 lab=cki}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l66 lab=ym}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l67 lab=xs}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: input pass gate, 2x for the high level} 1640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l69 lab=ckb}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l70 lab=xs}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l71 lab=ym}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -650 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: NOR series pair, 4x for equal edges} 2040 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l73 lab=xs}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l75 lab=ns}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: NOR series pair} 2040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l77 lab=rst}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l78 lab=ns}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l79 lab=ys}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: NOR pull-down} 2040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l81 lab=xs}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l82 lab=ys}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: holds ys low in reset} 2440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l85 lab=rst}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l86 lab=ys}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -650 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper} 2840 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -650 0 0 {name=l89 lab=ys}
C {devices/lab_pin.sym} 2820 -680 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2820 -620 0 1 {name=l91 lab=su}
C {devices/lab_pin.sym} 2820 -650 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the slave holds} 2840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l93 lab=cki}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l94 lab=su}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l95 lab=xs}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: keeper on while the slave holds} 2840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l97 lab=ckb}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l98 lab=xs}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l99 lab=sd}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: weak keeper} 2840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l101 lab=ys}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l102 lab=sd}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=M31 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1.5: light load on the slave} 3240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l105 lab=ys}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l107 lab=qn}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=M32 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.75: half the pfet} 3240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l109 lab=ys}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l110 lab=qn}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=M33 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1.5: as M31} 3640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l113 lab=xs}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l115 lab=qbn}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=M34 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.75: as M32} 3640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l117 lab=xs}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l118 lab=qbn}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M35 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=6: drives four deserialiser clocks} 4040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l121 lab=qn}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l123 lab=q}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -150 0 0 {name=M36 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=3: half the pfet} 4040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l125 lab=qn}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l126 lab=q}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=M37 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=6: as M35} 4440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l129 lab=qbn}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l131 lab=qb}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -150 0 0 {name=M38 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=3: as M36} 4440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4380 -150 0 0 {name=l133 lab=qbn}
C {devices/lab_pin.sym} 4420 -180 0 1 {name=l134 lab=qb}
C {devices/lab_pin.sym} 4420 -120 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 4420 -150 0 1 {name=l136 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l137 lab=ckb}
C {devices/lab_pin.sym} 0 430 0 1 {name=l138 lab=VSS}
C {devices/capa.sym} 200 400 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 370 0 1 {name=l139 lab=cki}
C {devices/lab_pin.sym} 200 430 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 400 400 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 370 0 1 {name=l141 lab=ym}
C {devices/lab_pin.sym} 400 430 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l143 lab=xs}
C {devices/lab_pin.sym} 600 430 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 800 400 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 370 0 1 {name=l145 lab=ys}
C {devices/lab_pin.sym} 800 430 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 1400 400 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l147 lab=qn}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 1600 400 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l149 lab=qbn}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 1000 400 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l151 lab=q}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l152 lab=VSS}
C {devices/capa.sym} 1200 400 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l153 lab=qb}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -400 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: clock delay, centres the 2:4 samples} 4840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l155 lab=clk}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l157 lab=cd1}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -150 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: as M39} 4840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 -150 0 0 {name=l159 lab=clk}
C {devices/lab_pin.sym} 4820 -180 0 1 {name=l160 lab=cd1}
C {devices/lab_pin.sym} 4820 -120 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -400 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: second delay stage} 5240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5180 -400 0 0 {name=l163 lab=cd1}
C {devices/lab_pin.sym} 5220 -430 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 5220 -370 0 1 {name=l165 lab=cd2}
C {devices/lab_pin.sym} 5220 -400 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -150 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: as M41} 5240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5180 -150 0 0 {name=l167 lab=cd1}
C {devices/lab_pin.sym} 5220 -180 0 1 {name=l168 lab=cd2}
C {devices/lab_pin.sym} 5220 -120 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 5220 -150 0 1 {name=l170 lab=VSS}
C {devices/capa.sym} 1800 400 0 0 {name=C10 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l171 lab=cd1}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 2000 400 0 0 {name=C11 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l173 lab=cd2}
C {devices/lab_pin.sym} 2000 430 0 1 {name=l174 lab=VSS}
