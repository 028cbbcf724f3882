v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=sel0}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=sel1}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=sel2}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=sel3}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=sel4}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=sel5}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=sel6}
C {devices/ipin.sym} -600 -220 0 0 {name=p10 lab=sel7}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=sel8}
C {devices/ipin.sym} -600 -180 0 0 {name=p12 lab=sel9}
C {devices/ipin.sym} -600 -160 0 0 {name=p13 lab=sel10}
C {devices/ipin.sym} -600 -140 0 0 {name=p14 lab=sel11}
C {devices/ipin.sym} -600 -120 0 0 {name=p15 lab=sel12}
C {devices/ipin.sym} -600 -100 0 0 {name=p16 lab=sel13}
C {devices/ipin.sym} -600 -80 0 0 {name=p17 lab=sel14}
C {devices/ipin.sym} -600 -60 0 0 {name=p18 lab=sel15}
C {devices/ipin.sym} -600 -40 0 0 {name=p19 lab=sel16}
C {devices/ipin.sym} -600 -20 0 0 {name=p20 lab=sel17}
C {devices/ipin.sym} -600 0 0 0 {name=p21 lab=sel18}
C {devices/ipin.sym} -600 20 0 0 {name=p22 lab=sel19}
C {devices/ipin.sym} -600 40 0 0 {name=p23 lab=bias_p}
C {devices/ipin.sym} -600 60 0 0 {name=p24 lab=bias_n}
C {devices/iopin.sym} -600 80 0 0 {name=p25 lab=VDD}
C {devices/iopin.sym} -600 100 0 0 {name=p26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 0 {name=MPB W=400 L=0.35 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l1 lab=bias_p}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 lab=sp}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=VDD}
T {lvt W=400 L=0.35: 8x the bias diode; the switch leaves it in triode at ss} -150 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=MPS W=64 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l6 lab=sp}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l8 lab=VDD}
T {W=64: its gate is the previous ramp; wider passes the current earlier in that ramp but its gate load raises k (with 3x3 units, W=96: k 108 at ss, 134 at ff; W=64: 79 and 95)} -150 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 40 0 0 {name=MNS W=24 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 40 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} -180 10 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} -180 70 0 1 {name=l11 lab=sn}
C {devices/lab_pin.sym} -180 40 0 1 {name=l12 lab=VSS}
T {lvt W=24: its source sits at the starving drain, so the lower threshold lets it conduct earlier in the input ramp} -150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MNB W=160 L=0.35 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 160 0 0 {name=l13 lab=bias_n}
C {devices/lab_pin.sym} -180 130 0 1 {name=l14 lab=sn}
C {devices/lab_pin.sym} -180 190 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -180 160 0 1 {name=l16 lab=VSS}
T {W=160 L=0.35: 4x the bias diode} -150 110 0 0 0.2 0.2 {}
T {Unit k: 3.3x3.3 um MIM from out to u_k, grounded by MU_k when sel_k=1.} -260 260 0 0 0.2 0.2 {}
T {MV_k shorts the off unit so its bottom plate follows out and never goes below ground.} -260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C0 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l20 lab=u0}
T {3.3x3.3 um: about 24 fF; the fixed load is about k units, so larger units lower k (stage bench at a quarter UI: 118 to 81 at ff, 93 to 69 at ss). The master's replica takes its own delay out of the lock, so the line may be slower at ss than with 2.7 um} 230 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 20 0 0 {name=MU0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 20 0 0 {name=l21 lab=sel0}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l22 lab=u0}
C {devices/lab_pin.sym} 220 50 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 20 0 1 {name=l24 lab=VSS}
T {W=1.5: 1 kohm, 24 ps against 24 fF} 250 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MV0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 140 0 0 {name=l25 lab=sel0}
C {devices/lab_pin.sym} 220 110 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 lab=u0}
C {devices/lab_pin.sym} 220 140 0 1 {name=l28 lab=VDD}
T {W=0.42: minimum, only holds the off unit} 250 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l30 lab=u1}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=MU1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 20 0 0 {name=l31 lab=sel1}
C {devices/lab_pin.sym} 520 -10 0 1 {name=l32 lab=u1}
C {devices/lab_pin.sym} 520 50 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 520 20 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 140 0 0 {name=MV1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 140 0 0 {name=l35 lab=sel1}
C {devices/lab_pin.sym} 520 110 0 1 {name=l36 lab=out}
C {devices/lab_pin.sym} 520 170 0 1 {name=l37 lab=u1}
C {devices/lab_pin.sym} 520 140 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l40 lab=u2}
C {sky130_fd_pr/nfet_01v8.sym} 800 20 0 0 {name=MU2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 20 0 0 {name=l41 lab=sel2}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l42 lab=u2}
C {devices/lab_pin.sym} 820 50 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 20 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 140 0 0 {name=MV2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 140 0 0 {name=l45 lab=sel2}
C {devices/lab_pin.sym} 820 110 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 820 170 0 1 {name=l47 lab=u2}
C {devices/lab_pin.sym} 820 140 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=C3 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l49 lab=out}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l50 lab=u3}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=MU3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l51 lab=sel3}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l52 lab=u3}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 140 0 0 {name=MV3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l55 lab=sel3}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l56 lab=out}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l57 lab=u3}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -100 0 0 {name=C4 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l60 lab=u4}
C {sky130_fd_pr/nfet_01v8.sym} 1400 20 0 0 {name=MU4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l61 lab=sel4}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l62 lab=u4}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 140 0 0 {name=MV4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l65 lab=sel4}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l66 lab=out}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l67 lab=u4}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=C5 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l70 lab=u5}
C {sky130_fd_pr/nfet_01v8.sym} 1700 20 0 0 {name=MU5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l71 lab=sel5}
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l72 lab=u5}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1720 20 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 140 0 0 {name=MV5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l75 lab=sel5}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l76 lab=out}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l77 lab=u5}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -100 0 0 {name=C6 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l79 lab=out}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l80 lab=u6}
C {sky130_fd_pr/nfet_01v8.sym} 2000 20 0 0 {name=MU6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 20 0 0 {name=l81 lab=sel6}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l82 lab=u6}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 140 0 0 {name=MV6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l85 lab=sel6}
C {devices/lab_pin.sym} 2020 110 0 1 {name=l86 lab=out}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l87 lab=u6}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -100 0 0 {name=C7 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -130 0 1 {name=l89 lab=out}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l90 lab=u7}
C {sky130_fd_pr/nfet_01v8.sym} 2300 20 0 0 {name=MU7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 20 0 0 {name=l91 lab=sel7}
C {devices/lab_pin.sym} 2320 -10 0 1 {name=l92 lab=u7}
C {devices/lab_pin.sym} 2320 50 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2320 20 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 140 0 0 {name=MV7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 140 0 0 {name=l95 lab=sel7}
C {devices/lab_pin.sym} 2320 110 0 1 {name=l96 lab=out}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l97 lab=u7}
C {devices/lab_pin.sym} 2320 140 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -100 0 0 {name=C8 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -130 0 1 {name=l99 lab=out}
C {devices/lab_pin.sym} 2600 -70 0 1 {name=l100 lab=u8}
C {sky130_fd_pr/nfet_01v8.sym} 2600 20 0 0 {name=MU8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 20 0 0 {name=l101 lab=sel8}
C {devices/lab_pin.sym} 2620 -10 0 1 {name=l102 lab=u8}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2620 20 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 140 0 0 {name=MV8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 140 0 0 {name=l105 lab=sel8}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l106 lab=out}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l107 lab=u8}
C {devices/lab_pin.sym} 2620 140 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -100 0 0 {name=C9 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 -130 0 1 {name=l109 lab=out}
C {devices/lab_pin.sym} 2900 -70 0 1 {name=l110 lab=u9}
C {sky130_fd_pr/nfet_01v8.sym} 2900 20 0 0 {name=MU9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 20 0 0 {name=l111 lab=sel9}
C {devices/lab_pin.sym} 2920 -10 0 1 {name=l112 lab=u9}
C {devices/lab_pin.sym} 2920 50 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2920 20 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 140 0 0 {name=MV9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2880 140 0 0 {name=l115 lab=sel9}
C {devices/lab_pin.sym} 2920 110 0 1 {name=l116 lab=out}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l117 lab=u9}
C {devices/lab_pin.sym} 2920 140 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -100 0 0 {name=C10 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -130 0 1 {name=l119 lab=out}
C {devices/lab_pin.sym} 3200 -70 0 1 {name=l120 lab=u10}
C {sky130_fd_pr/nfet_01v8.sym} 3200 20 0 0 {name=MU10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 20 0 0 {name=l121 lab=sel10}
C {devices/lab_pin.sym} 3220 -10 0 1 {name=l122 lab=u10}
C {devices/lab_pin.sym} 3220 50 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 3220 20 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 140 0 0 {name=MV10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3180 140 0 0 {name=l125 lab=sel10}
C {devices/lab_pin.sym} 3220 110 0 1 {name=l126 lab=out}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l127 lab=u10}
C {devices/lab_pin.sym} 3220 140 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -100 0 0 {name=C11 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -130 0 1 {name=l129 lab=out}
C {devices/lab_pin.sym} 3500 -70 0 1 {name=l130 lab=u11}
C {sky130_fd_pr/nfet_01v8.sym} 3500 20 0 0 {name=MU11 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 20 0 0 {name=l131 lab=sel11}
C {devices/lab_pin.sym} 3520 -10 0 1 {name=l132 lab=u11}
C {devices/lab_pin.sym} 3520 50 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 3520 20 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 140 0 0 {name=MV11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3480 140 0 0 {name=l135 lab=sel11}
C {devices/lab_pin.sym} 3520 110 0 1 {name=l136 lab=out}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l137 lab=u11}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 -100 0 0 {name=C12 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -130 0 1 {name=l139 lab=out}
C {devices/lab_pin.sym} 3800 -70 0 1 {name=l140 lab=u12}
C {sky130_fd_pr/nfet_01v8.sym} 3800 20 0 0 {name=MU12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3780 20 0 0 {name=l141 lab=sel12}
C {devices/lab_pin.sym} 3820 -10 0 1 {name=l142 lab=u12}
C {devices/lab_pin.sym} 3820 50 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3820 20 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 140 0 0 {name=MV12 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3780 140 0 0 {name=l145 lab=sel12}
C {devices/lab_pin.sym} 3820 110 0 1 {name=l146 lab=out}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l147 lab=u12}
C {devices/lab_pin.sym} 3820 140 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 -100 0 0 {name=C13 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4100 -130 0 1 {name=l149 lab=out}
C {devices/lab_pin.sym} 4100 -70 0 1 {name=l150 lab=u13}
C {sky130_fd_pr/nfet_01v8.sym} 4100 20 0 0 {name=MU13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4080 20 0 0 {name=l151 lab=sel13}
C {devices/lab_pin.sym} 4120 -10 0 1 {name=l152 lab=u13}
C {devices/lab_pin.sym} 4120 50 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 4120 20 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 140 0 0 {name=MV13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4080 140 0 0 {name=l155 lab=sel13}
C {devices/lab_pin.sym} 4120 110 0 1 {name=l156 lab=out}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l157 lab=u13}
C {devices/lab_pin.sym} 4120 140 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -100 0 0 {name=C14 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -130 0 1 {name=l159 lab=out}
C {devices/lab_pin.sym} 4400 -70 0 1 {name=l160 lab=u14}
C {sky130_fd_pr/nfet_01v8.sym} 4400 20 0 0 {name=MU14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4380 20 0 0 {name=l161 lab=sel14}
C {devices/lab_pin.sym} 4420 -10 0 1 {name=l162 lab=u14}
C {devices/lab_pin.sym} 4420 50 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 4420 20 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 140 0 0 {name=MV14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4380 140 0 0 {name=l165 lab=sel14}
C {devices/lab_pin.sym} 4420 110 0 1 {name=l166 lab=out}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l167 lab=u14}
C {devices/lab_pin.sym} 4420 140 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -100 0 0 {name=C15 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4700 -130 0 1 {name=l169 lab=out}
C {devices/lab_pin.sym} 4700 -70 0 1 {name=l170 lab=u15}
C {sky130_fd_pr/nfet_01v8.sym} 4700 20 0 0 {name=MU15 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4680 20 0 0 {name=l171 lab=sel15}
C {devices/lab_pin.sym} 4720 -10 0 1 {name=l172 lab=u15}
C {devices/lab_pin.sym} 4720 50 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 4720 20 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4700 140 0 0 {name=MV15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4680 140 0 0 {name=l175 lab=sel15}
C {devices/lab_pin.sym} 4720 110 0 1 {name=l176 lab=out}
C {devices/lab_pin.sym} 4720 170 0 1 {name=l177 lab=u15}
C {devices/lab_pin.sym} 4720 140 0 1 {name=l178 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -100 0 0 {name=C16 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5000 -130 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 5000 -70 0 1 {name=l180 lab=u16}
C {sky130_fd_pr/nfet_01v8.sym} 5000 20 0 0 {name=MU16 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4980 20 0 0 {name=l181 lab=sel16}
C {devices/lab_pin.sym} 5020 -10 0 1 {name=l182 lab=u16}
C {devices/lab_pin.sym} 5020 50 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 5020 20 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5000 140 0 0 {name=MV16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4980 140 0 0 {name=l185 lab=sel16}
C {devices/lab_pin.sym} 5020 110 0 1 {name=l186 lab=out}
C {devices/lab_pin.sym} 5020 170 0 1 {name=l187 lab=u16}
C {devices/lab_pin.sym} 5020 140 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 -100 0 0 {name=C17 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5300 -130 0 1 {name=l189 lab=out}
C {devices/lab_pin.sym} 5300 -70 0 1 {name=l190 lab=u17}
C {sky130_fd_pr/nfet_01v8.sym} 5300 20 0 0 {name=MU17 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5280 20 0 0 {name=l191 lab=sel17}
C {devices/lab_pin.sym} 5320 -10 0 1 {name=l192 lab=u17}
C {devices/lab_pin.sym} 5320 50 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 5320 20 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5300 140 0 0 {name=MV17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5280 140 0 0 {name=l195 lab=sel17}
C {devices/lab_pin.sym} 5320 110 0 1 {name=l196 lab=out}
C {devices/lab_pin.sym} 5320 170 0 1 {name=l197 lab=u17}
C {devices/lab_pin.sym} 5320 140 0 1 {name=l198 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -100 0 0 {name=C18 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 -130 0 1 {name=l199 lab=out}
C {devices/lab_pin.sym} 5600 -70 0 1 {name=l200 lab=u18}
C {sky130_fd_pr/nfet_01v8.sym} 5600 20 0 0 {name=MU18 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5580 20 0 0 {name=l201 lab=sel18}
C {devices/lab_pin.sym} 5620 -10 0 1 {name=l202 lab=u18}
C {devices/lab_pin.sym} 5620 50 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 5620 20 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 140 0 0 {name=MV18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5580 140 0 0 {name=l205 lab=sel18}
C {devices/lab_pin.sym} 5620 110 0 1 {name=l206 lab=out}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l207 lab=u18}
C {devices/lab_pin.sym} 5620 140 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 -100 0 0 {name=C19 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5900 -130 0 1 {name=l209 lab=out}
C {devices/lab_pin.sym} 5900 -70 0 1 {name=l210 lab=u19}
C {sky130_fd_pr/nfet_01v8.sym} 5900 20 0 0 {name=MU19 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5880 20 0 0 {name=l211 lab=sel19}
C {devices/lab_pin.sym} 5920 -10 0 1 {name=l212 lab=u19}
C {devices/lab_pin.sym} 5920 50 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 5920 20 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5900 140 0 0 {name=MV19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5880 140 0 0 {name=l215 lab=sel19}
C {devices/lab_pin.sym} 5920 110 0 1 {name=l216 lab=out}
C {devices/lab_pin.sym} 5920 170 0 1 {name=l217 lab=u19}
C {devices/lab_pin.sym} 5920 140 0 1 {name=l218 lab=VDD}
