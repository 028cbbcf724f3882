v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZQ comparator: continuous lvt preamplifier with resistor loads, StrongARM latch on its outputs, buffered SR latch; decides on clk rise, out holds through precharge; out high when inp is above inn} -400 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -750 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -700 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -650 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -400 0 0 {name=Rb W=0.35 L=17 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=nbias}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {about 125 kohm: 8 uA into Mb} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=Mb W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l4 lab=nbias}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
T {L=1: mirror reference, same L as Mt} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=Mt W=2 L=1 nf=1 mult=24 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l11 lab=VSS}
T {x24 of Mb: the inputs at VDDQ/2 leave it 0.1 V, so it runs near triode at about 130 uA} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -150 0 0 {name=M1 W=8 L=1 nf=2 mult=24 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l13 lab=dp}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l15 lab=VSS}
T {lvt: conducts with its gate at 0.57 V, where pfet_01v8 (1 V threshold at L=1) cannot; 192 um2 per side sets most of the offset} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -150 0 0 {name=M2 W=8 L=1 nf=2 mult=24 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l16 lab=inn}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l17 lab=dn}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l19 lab=VSS}
T {matched to M1} 1240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=R1 W=2.85 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l21 lab=dp}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l22 lab=VSS}
T {8 kohm: 0.55 V drop for a gain of 11 at tt, 10 at ss; under 1 ns time constant, so a decision's kick is gone before the next} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R2 W=2.85 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l24 lab=dn}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l25 lab=VSS}
T {matched to R1; 200 um2 keeps the load mismatch near 0.1 mV at the input} 1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mc1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l28 lab=clkb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l29 lab=VDD}
T {W=1: small load on clk} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mc2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 450 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 420 0 1 {name=l31 lab=clkb}
C {devices/lab_pin.sym} 20 480 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 lab=VSS}
T {W=0.5: half the pfet} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mc3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 lab=clkb}
C {devices/lab_pin.sym} 420 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 420 230 0 1 {name=l36 lab=clkl}
C {devices/lab_pin.sym} 420 200 0 1 {name=l37 lab=VDD}
T {W=2: drives the latch tail and four precharge gates} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=Mc4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 450 0 0 {name=l38 lab=clkb}
C {devices/lab_pin.sym} 420 420 0 1 {name=l39 lab=clkl}
C {devices/lab_pin.sym} 420 480 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 420 450 0 1 {name=l41 lab=VSS}
T {W=1: half the pfet} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=Mlt W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 700 0 0 {name=l42 lab=clkl}
C {devices/lab_pin.sym} 820 670 0 1 {name=l43 lab=lt}
C {devices/lab_pin.sym} 820 730 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 820 700 0 1 {name=l45 lab=VSS}
T {W=4: latch tail, evaluates while clk is high} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=Ml1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 450 0 0 {name=l46 lab=dp}
C {devices/lab_pin.sym} 820 420 0 1 {name=l47 lab=x1}
C {devices/lab_pin.sym} 820 480 0 1 {name=l48 lab=lt}
C {devices/lab_pin.sym} 820 450 0 1 {name=l49 lab=VSS}
T {4 um2: latch offset over the preamp gain stays under 0.5 mV; nf=2 has no valid bin at L=1} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=Ml2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l50 lab=dn}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l51 lab=x2}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l52 lab=lt}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l53 lab=VSS}
T {matched to Ml1} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Ml3 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l54 lab=on}
C {devices/lab_pin.sym} 820 170 0 1 {name=l55 lab=op}
C {devices/lab_pin.sym} 820 230 0 1 {name=l56 lab=x1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l57 lab=VSS}
T {L=0.5: cross pair area, its offset counts in the latch's} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Ml4 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l59 lab=on}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l60 lab=x2}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l61 lab=VSS}
T {matched to Ml3} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=Ml5 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l62 lab=on}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l64 lab=op}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l65 lab=VDD}
T {L=0.5: as Ml3} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=Ml6 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l66 lab=op}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l68 lab=on}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l69 lab=VDD}
T {matched to Ml5} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=Mp1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l70 lab=clkl}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l72 lab=op}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l73 lab=VDD}
T {W=0.5: precharge, small load on op} 1640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -50 0 0 {name=Mp2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l74 lab=clkl}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l76 lab=on}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l77 lab=VDD}
T {as Mp1} 2040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=Mp3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l78 lab=clkl}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l80 lab=x1}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l81 lab=VDD}
T {W=0.5: precharges x1 so no charge is left from the last decision} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=Mp4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l82 lab=clkl}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l84 lab=x2}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l85 lab=VDD}
T {as Mp3} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -50 0 0 {name=Mi1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l86 lab=op}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l88 lab=opb}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l89 lab=VDD}
T {W=1: equal buffers on op and on; the SR latch's gate load depends on its state, and loaded straight on the latch it gave 2 mV of hysteresis} 2440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=Mi2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l90 lab=op}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l91 lab=opb}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l93 lab=VSS}
T {W=0.5: half the pfet} 2440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -50 0 0 {name=Mi3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 -50 0 0 {name=l94 lab=on}
C {devices/lab_pin.sym} 2820 -80 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2820 -20 0 1 {name=l96 lab=onb}
C {devices/lab_pin.sym} 2820 -50 0 1 {name=l97 lab=VDD}
T {matched to Mi1} 2840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=Mi4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l98 lab=on}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l99 lab=onb}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l101 lab=VSS}
T {matched to Mi2} 2840 140 0 0 0.2 0.2 {}
T {SR latch: q = nor(opb, qb), qb = nor(onb, q); both inputs rest low after precharge} 2400 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=Ma1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l102 lab=opb}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l104 lab=qm}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l105 lab=VDD}
T {W=1: stacked pfets of the NOR} 2440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=Ma2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l107 lab=qm}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l108 lab=q}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l109 lab=VDD}
T {as Ma1} 2440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=Ma3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l110 lab=opb}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l113 lab=VSS}
T {minimum} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=Ma4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l114 lab=qb}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l115 lab=q}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l117 lab=VSS}
T {minimum} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=Mb1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l118 lab=onb}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l120 lab=qbm}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l121 lab=VDD}
T {as Ma1} 2840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 700 0 0 {name=Mb2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 700 0 0 {name=l122 lab=q}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l123 lab=qbm}
C {devices/lab_pin.sym} 2820 730 0 1 {name=l124 lab=qb}
C {devices/lab_pin.sym} 2820 700 0 1 {name=l125 lab=VDD}
T {as Ma1} 2840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=Mb3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l126 lab=onb}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l127 lab=qb}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l129 lab=VSS}
T {minimum} 2840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=Mb4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 2820 1070 0 1 {name=l131 lab=qb}
C {devices/lab_pin.sym} 2820 1130 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=l133 lab=VSS}
T {minimum} 2840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=Mo1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l134 lab=qb}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l136 lab=out}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l137 lab=VDD}
T {W=1: drives the logic's input and its wire} 3240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=Mo2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l138 lab=qb}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l139 lab=out}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l141 lab=VSS}
T {W=0.5: half the pfet} 3240 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1300 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l142 lab=dp}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l143 lab=VSS}
T {wire load} 40 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1300 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l144 lab=dn}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l145 lab=VSS}
T {wire load} 240 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1300 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l146 lab=op}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l147 lab=VSS}
T {wire load} 440 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1300 0 0 {name=C4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l148 lab=on}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l149 lab=VSS}
T {wire load} 640 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1300 0 0 {name=C5 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l150 lab=clkl}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l151 lab=VSS}
T {wire load} 840 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1300 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l152 lab=out}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l153 lab=VSS}
T {wire load} 1040 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1300 0 0 {name=C7 m=1 value=8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l154 lab=tail}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l155 lab=VSS}
T {wire load} 1240 1290 0 0 0.2 0.2 {}
