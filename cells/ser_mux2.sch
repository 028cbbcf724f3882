v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clkb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPf0i W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=d0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=midp_f0}
T {W=0.84/1.68: stacked, fast enough at ss} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPf0c W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=midp_f0}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 lab=x0}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNf0c W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 lab=x0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l12 lab=midn_f0}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNf0i W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l13 lab=d0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l14 lab=midn_f0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPl0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 450 0 0 {name=l17 lab=x0}
C {devices/lab_pin.sym} 20 420 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=y0}
T {W=0.84/1.68: drives mux input and keeper} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNl0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 550 0 0 {name=l21 lab=x0}
C {devices/lab_pin.sym} 20 520 0 1 {name=l22 lab=y0}
C {devices/lab_pin.sym} 20 550 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 580 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPk0i W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l25 lab=y0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 730 0 1 {name=l28 lab=midp_k0}
T {minimum keeper, off while the latch is open} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPk0c W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l29 lab=clkb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l30 lab=midp_k0}
C {devices/lab_pin.sym} 20 800 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l32 lab=x0}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNk0c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 900 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 20 870 0 1 {name=l34 lab=x0}
C {devices/lab_pin.sym} 20 900 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l36 lab=midn_k0}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNk0i W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l37 lab=y0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l38 lab=midn_k0}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPf1i W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l41 lab=d1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l44 lab=midp_f1}
T {W=0.84/1.68: as latch 0 for equal setup} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPf1c W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 620 70 0 1 {name=l46 lab=midp_f1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 620 130 0 1 {name=l48 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNf1c W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l49 lab=clkb}
C {devices/lab_pin.sym} 620 170 0 1 {name=l50 lab=x1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 230 0 1 {name=l52 lab=midn_f1}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNf1i W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 620 270 0 1 {name=l54 lab=midn_f1}
C {devices/lab_pin.sym} 620 300 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 330 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MPl1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 450 0 0 {name=l57 lab=x1}
C {devices/lab_pin.sym} 620 420 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 620 450 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l60 lab=y1}
T {W=0.84/1.68: drives latch 1b} 660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNl1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 550 0 0 {name=l61 lab=x1}
C {devices/lab_pin.sym} 620 520 0 1 {name=l62 lab=y1}
C {devices/lab_pin.sym} 620 550 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 580 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MPk1i W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 700 0 0 {name=l65 lab=y1}
C {devices/lab_pin.sym} 620 670 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 620 700 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 620 730 0 1 {name=l68 lab=midp_k1}
T {minimum keeper} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPk1c W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 800 0 0 {name=l69 lab=clkb}
C {devices/lab_pin.sym} 620 770 0 1 {name=l70 lab=midp_k1}
C {devices/lab_pin.sym} 620 800 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 620 830 0 1 {name=l72 lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MNk1c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 900 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 620 870 0 1 {name=l74 lab=x1}
C {devices/lab_pin.sym} 620 900 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 620 930 0 1 {name=l76 lab=midn_k1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNk1i W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l77 lab=y1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l78 lab=midn_k1}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPf2i W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l81 lab=y1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l84 lab=midp_f2}
T {W=0.84/1.68: settles within clk high} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPf2c W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l85 lab=clkb}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l86 lab=midp_f2}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l88 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNf2c W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l89 lab=clk}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l90 lab=x2}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l92 lab=midn_f2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNf2i W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l93 lab=y1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l94 lab=midn_f2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MPl2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l97 lab=x2}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l100 lab=y2}
T {W=0.84/1.68: drives mux input and keeper} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MNl2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l101 lab=x2}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l102 lab=y2}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MPk2i W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l105 lab=y2}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l108 lab=midp_k2}
T {minimum keeper} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPk2c W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l109 lab=clk}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l110 lab=midp_k2}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l112 lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNk2c W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l113 lab=clkb}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l114 lab=x2}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l116 lab=midn_k2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNk2i W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l117 lab=y2}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l118 lab=midn_k2}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPm0i W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l121 lab=y0}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l124 lab=midp_m0}
T {W=1.26/2.52: clock-to-q path} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPm0c W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l125 lab=clkb}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l126 lab=midp_m0}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l128 lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNm0c W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l130 lab=m}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l132 lab=midn_m0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNm0i W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l133 lab=y0}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l134 lab=midn_m0}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MPm1i W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l137 lab=y2}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l140 lab=midp_m1}
T {W=1.26/2.52: same as the other half} 1860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 550 0 0 {name=MPm1c W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l141 lab=clk}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l142 lab=midp_m1}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l144 lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 1800 650 0 0 {name=MNm1c W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l145 lab=clkb}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l146 lab=m}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l148 lab=midn_m1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MNm1i W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l149 lab=y2}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l150 lab=midn_m1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPq W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l153 lab=m}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l156 lab=q}
T {W=1.68/3.36: drives a next ser_mux2 or the predrive} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNq W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l157 lab=m}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l158 lab=q}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l160 lab=VSS}
C {devices/capa.sym} 2400 0 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l161 lab=x0}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l162 lab=VSS}
T {wire load} 2440 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2550 0 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2550 -30 0 1 {name=l163 lab=x1}
C {devices/lab_pin.sym} 2550 30 0 1 {name=l164 lab=VSS}
T {wire load} 2590 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 0 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l165 lab=x2}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l166 lab=VSS}
T {wire load} 2740 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2850 0 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2850 -30 0 1 {name=l167 lab=y0}
C {devices/lab_pin.sym} 2850 30 0 1 {name=l168 lab=VSS}
T {wire load} 2890 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l169 lab=y1}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l170 lab=VSS}
T {wire load} 3040 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 0 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3150 -30 0 1 {name=l171 lab=y2}
C {devices/lab_pin.sym} 3150 30 0 1 {name=l172 lab=VSS}
T {wire load} 3190 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 0 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l173 lab=m}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l174 lab=VSS}
T {wire load} 3340 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3450 0 0 0 {name=C8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3450 -30 0 1 {name=l175 lab=q}
C {devices/lab_pin.sym} 3450 30 0 1 {name=l176 lab=VSS}
T {wire load} 3490 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 0 0 0 {name=C9 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l177 lab=clk}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l178 lab=VSS}
T {wire load} 3640 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3750 0 0 0 {name=C10 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3750 -30 0 1 {name=l179 lab=clkb}
C {devices/lab_pin.sym} 3750 30 0 1 {name=l180 lab=VSS}
T {wire load} 3790 -10 0 0 0.2 0.2 {}
