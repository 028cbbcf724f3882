v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -900 -400 0 0 {name=p1 lab=bias_p}
C {devices/opin.sym} -900 -380 0 0 {name=p2 lab=bias_n}
C {devices/ipin.sym} -900 -360 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -900 -340 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -900 -320 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -680 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -680 -170 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 -80 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -720 -80 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} -680 -110 0 1 {name=l6 lab=enb}
C {devices/lab_pin.sym} -680 -50 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -680 -80 0 1 {name=l8 lab=VSS}
T {Divider: vref = VDD/3 from three equal units} -560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -200 0 0 {name=RD1
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -500 -170 0 1 {name=l10 lab=d1}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l11 lab=VSS}
T {W=1 L=30: 10 kohm units, 60 uA} -470 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -80 0 0 {name=RD2
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -110 0 1 {name=l12 lab=d1}
C {devices/lab_pin.sym} -500 -50 0 1 {name=l13 lab=vref}
C {devices/lab_pin.sym} -520 -80 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -500 40 0 0 {name=RD3
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 10 0 1 {name=l15 lab=vref}
C {devices/lab_pin.sym} -500 70 0 1 {name=l16 lab=dz}
C {devices/lab_pin.sym} -520 40 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -520 160 0 0 {name=MDZ W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -540 160 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} -500 130 0 1 {name=l19 lab=dz}
C {devices/lab_pin.sym} -500 190 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -500 160 0 1 {name=l21 lab=VSS}
T {W=10: 40 ohm, 0.1% of the divider} -470 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -200 0 0 {name=MTB W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l22 lab=pt}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l24 lab=pt}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l25 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -280 -80 0 0 {name=RT
W=0.5
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l26 lab=pt}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l27 lab=tz}
C {devices/lab_pin.sym} -300 -80 0 0 {name=l28 lab=VSS}
T {W=0.5 L=60: about 40 kohm, 25 uA} -250 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 40 0 0 {name=MTZ W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 40 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} -280 10 0 1 {name=l30 lab=tz}
C {devices/lab_pin.sym} -280 70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -280 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 160 0 0 {name=MTOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 160 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} -280 130 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -280 190 0 1 {name=l35 lab=pt}
C {devices/lab_pin.sym} -280 160 0 1 {name=l36 lab=VDD}
T {holds the tail off while en=0} -250 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPT W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l37 lab=pt}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l40 lab=VDD}
T {lvt W=4 L=1: 25 uA tail} 50 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l41 lab=fb}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l43 lab=x1}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l44 lab=VDD}
T {lvt L=1: headroom under the tail, matching} 50 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l45 lab=vref}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l47 lab=bias_p}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 40 0 0 {name=l49 lab=x1}
C {devices/lab_pin.sym} 20 10 0 1 {name=l50 lab=x1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MN2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 40 0 0 {name=l53 lab=x1}
C {devices/lab_pin.sym} 220 10 0 1 {name=l54 lab=bias_p}
C {devices/lab_pin.sym} 220 70 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 220 40 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MPF W=15 L=0.5 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l57 lab=bias_p}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l59 lab=fb}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l60 lab=VDD}
T {lvt W=15 L=0.5: 1/8 of the stage MPB, 200 uA} 450 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -80 0 0 {name=RS
W=2
L=17.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l61 lab=fb}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l63 lab=VSS}
T {W=2 L=17.5: 3 kohm, VDD/3 across it} 450 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPM W=15 L=0.5 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l64 lab=bias_p}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l66 lab=bias_n}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l67 lab=VDD}
T {copy of MPF} 650 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=MND W=7.5 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l68 lab=bias_n}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l69 lab=bias_n}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l71 lab=VSS}
T {W=7.5 L=0.5: 1/8 of the stage MNB} 650 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l72 lab=en}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l74 lab=bias_p}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MNOFF W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l77 lab=bias_n}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l81 lab=bias_p}
T {20x20 um: 0.8 pF, holds bias_p and sets the dominant pole} 1030 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -40 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -70 0 1 {name=l82 lab=bias_n}
C {devices/lab_pin.sym} 1000 -10 0 1 {name=l83 lab=VSS}
T {20x20 um: 0.8 pF on bias_n} 1030 -90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -200 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l84 lab=bias_p}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l85 lab=VSS}
T {wire load} 1230 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -40 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l86 lab=bias_n}
C {devices/lab_pin.sym} 1200 -10 0 1 {name=l87 lab=VSS}
T {wire load} 1230 -90 0 0 0.2 0.2 {}
