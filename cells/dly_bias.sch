v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -900 -400 0 0 {name=p1 lab=bias_p}
C {devices/opin.sym} -900 -380 0 0 {name=p2 lab=bias_n}
C {devices/ipin.sym} -900 -360 0 0 {name=p6 lab=trim0}
C {devices/ipin.sym} -900 -340 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -900 -320 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} -900 -300 0 0 {name=p9 lab=trim3}
C {devices/ipin.sym} -900 -280 0 0 {name=p10 lab=trim4}
C {devices/ipin.sym} -900 -260 0 0 {name=p11 lab=trim5}
C {devices/ipin.sym} -900 -240 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -900 -220 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -900 -200 0 0 {name=p5 lab=VSS}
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
T {Reference: vref = the Vgs of an lvt diode fed from VDD, so the current barely follows VDD} -560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -200 0 0 {name=RD1
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -500 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -500 -170 0 1 {name=l10 lab=vref}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l11 lab=VSS}
T {W=1 L=60: about 20 kohm, 60 uA into the diode} -470 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -520 40 0 0 {name=MREF W=20 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -540 40 0 0 {name=l12 lab=vref}
C {devices/lab_pin.sym} -500 10 0 1 {name=l13 lab=vref}
C {devices/lab_pin.sym} -500 70 0 1 {name=l16 lab=dz}
C {devices/lab_pin.sym} -500 40 0 1 {name=l17 lab=VSS}
T {lvt W=20 L=1: vref 0.62 V at tt, 0.59 V at ss and 100 C, 0.62 V at ff and 0 C, the 0.6 V that RS and its ranges are sized for; it moves 0.2% for 1% of VDD} -470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 160 0 0 {name=MDZ W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -540 160 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} -500 130 0 1 {name=l19 lab=dz}
C {devices/lab_pin.sym} -500 190 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -500 160 0 1 {name=l21 lab=VSS}
T {W=10: 40 ohm under the diode, 2.4 mV} -470 110 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 220 -50 0 1 {name=l47 lab=pgate}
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
C {devices/lab_pin.sym} 220 10 0 1 {name=l54 lab=pgate}
C {devices/lab_pin.sym} 220 70 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 220 40 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MPF W=8 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l57 lab=pgate}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l59 lab=fb}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l60 lab=VDD}
T {lvt W=8 L=1, eight fingers: the DAC's unit; long, so the finger current barely follows the diode voltage, wide for headroom at the top range} 450 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -80 0 0 {name=RS
W=2
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l61 lab=fb}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l63 lab=VSS}
T {W=2 L=50: 8.2 kohm, vref across it, 74 uA at tt in range 0} 450 -130 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 420 160 0 0 {name=RS2
W=2
L=44.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 130 0 1 {name=l_rs2_t lab=fb}
C {devices/lab_pin.sym} 420 190 0 1 {name=l_rs2_b lab=r2}
C {devices/lab_pin.sym} 400 160 0 0 {name=l_rs2_w lab=VSS}
T {W=2 L=44.9: 0.99x the conductance of RS, on in ranges 2 and 3 (trim5)} 450 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MR2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 280 0 0 {name=l_mr2_g lab=trim5}
C {devices/lab_pin.sym} 420 250 0 1 {name=l_mr2_t lab=r2}
C {devices/lab_pin.sym} 420 310 0 1 {name=l_mr2_b lab=VSS}
C {devices/lab_pin.sym} 420 280 0 1 {name=l_mr2_w lab=VSS}
T {W=10: 30 ohm, 0.4% of RS2} 450 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MGOFF W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 160 0 0 {name=l_mgoff_g lab=en}
C {devices/lab_pin.sym} 620 130 0 1 {name=l_mgoff_t lab=VDD}
C {devices/lab_pin.sym} 620 190 0 1 {name=l_mgoff_b lab=pgate}
C {devices/lab_pin.sym} 620 160 0 1 {name=l_mgoff_w lab=VDD}
T {holds the fingers off while en=0} 650 110 0 0 0.2 0.2 {}
T {DAC: 25 base fingers and 1, 2, 4, 8 switched by trim0..3 into the bias_n diode: 25 to 40 units, steps 4.0 to 2.5%. Each finger is four devices (mult), with four diodes, for a quarter of the output impedance (see the diodes). trim5..4 pick one of four ranges 1.61x apart (RS1, RS2, RS3 beside RS), so each range joins the one below by a step of about 1.5% and the trim spans about 6:1} 1400 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -300 0 0 {name=MDB W=8 L=1 nf=1 mult=100 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l_mdb_g lab=pgate}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l_mdb_t lab=VDD}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l_mdb_b lab=dacb}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l_mdb_w lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -180 0 0 {name=MSB W=2 L=0.15 nf=1 mult=100 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l_msb_g lab=VSS}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l_msb_t lab=dacb}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l_msb_b lab=bias_n}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l_msb_w lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MD0 W=8 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l_md0_g lab=pgate}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l_md0_t lab=VDD}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l_md0_b lab=dac0}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l_md0_w lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -180 0 0 {name=MS0 W=2 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l_ms0_g lab=trimb0}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l_ms0_t lab=dac0}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l_ms0_b lab=bias_n}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l_ms0_w lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MD1 W=8 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l_md1_g lab=pgate}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l_md1_t lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l_md1_b lab=dac1}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l_md1_w lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -180 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l_ms1_g lab=trimb1}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l_ms1_t lab=dac1}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l_ms1_b lab=bias_n}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l_ms1_w lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MD2 W=8 L=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l_md2_g lab=pgate}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l_md2_t lab=VDD}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l_md2_b lab=dac2}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l_md2_w lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -180 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l_ms2_g lab=trimb2}
C {devices/lab_pin.sym} 2020 -210 0 1 {name=l_ms2_t lab=dac2}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l_ms2_b lab=bias_n}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l_ms2_w lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -300 0 0 {name=MD3 W=8 L=1 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l_md3_g lab=pgate}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l_md3_t lab=VDD}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l_md3_b lab=dac3}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l_md3_w lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l_ms3_g lab=trimb3}
C {devices/lab_pin.sym} 2220 -210 0 1 {name=l_ms3_t lab=dac3}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l_ms3_b lab=bias_n}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l_ms3_w lab=VDD}
T {lvt W=8 L=1: fingers as MPF} 1400 -360 0 0 0.2 0.2 {}
T {W=2 per finger: switch; the base switch is always on, so every finger sees the same drop} 1400 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l_mip0_g lab=trim0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l_mip0_t lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l_mip0_b lab=trimb0}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l_mip0_w lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l_min0_g lab=trim0}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l_min0_t lab=trimb0}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l_min0_b lab=VSS}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l_min0_w lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_mip1_g lab=trim1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l_mip1_t lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l_mip1_b lab=trimb1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l_mip1_w lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l_min1_g lab=trim1}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l_min1_t lab=trimb1}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l_min1_b lab=VSS}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l_min1_w lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_mip2_g lab=trim2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l_mip2_t lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l_mip2_b lab=trimb2}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l_mip2_w lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l_min2_g lab=trim2}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l_min2_t lab=trimb2}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l_min2_b lab=VSS}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l_min2_w lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MIP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_mip3_g lab=trim3}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l_mip3_t lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l_mip3_b lab=trimb3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l_mip3_w lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MIN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l_min3_g lab=trim3}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l_min3_t lab=trimb3}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l_min3_b lab=VSS}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l_min3_w lab=VSS}
T {trim inverters: a set bit turns its switch on} 1400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -180 0 0 {name=MND W=20 L=0.35 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2680 -180 0 0 {name=l_mnd_g lab=bias_n}
C {devices/lab_pin.sym} 2720 -210 0 1 {name=l_mnd_t lab=bias_n}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l_mnd_b lab=VSS}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l_mnd_w lab=VSS}
T {four W=20 L=0.35, each 1/8 of the stage MNB: diode. A read train's first edges draw gate charge from the stages' starving devices; one diode let bias_n recover over about 30 edges (4 ns), four do it in two} 2750 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 160 0 0 {name=MPD W=50 L=0.35 nf=5 mult=4 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2680 160 0 0 {name=l_mpd_g lab=bias_p}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l_mpd_t lab=VDD}
C {devices/lab_pin.sym} 2720 190 0 1 {name=l_mpd_b lab=bias_p}
C {devices/lab_pin.sym} 2720 160 0 1 {name=l_mpd_w lab=VDD}
T {four lvt W=50 L=0.35, each 1/8 of the stage MPB: diode for the second DAC, four for the same reason as the bias_n diodes} 2750 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MPR W=8 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 300 0 0 {name=l_mpr_g lab=pgate}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l_mpr_t lab=VDD}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l_mpr_b lab=ngate}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_mpr_w lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MNR W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 420 0 0 {name=l_mnr_g lab=ngate}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l_mnr_t lab=ngate}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l_mnr_b lab=VSS}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l_mnr_w lab=VSS}
T {copy of MPF into eight NMOS fingers: the reference of the second DAC; its error is the same at every trim} 1050 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 0 {name=MNOFFG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 540 0 0 {name=l_mnoffg_g lab=enb}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l_mnoffg_t lab=ngate}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l_mnoffg_b lab=VSS}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l_mnoffg_w lab=VSS}
T {second DAC: NMOS fingers W=2 L=1 as MNR, the same 25 + 1, 2, 4, 8, each finger four devices, sinking the bias_p diodes' current} 1400 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MSNB W=0.5 L=0.15 nf=1 mult=100 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l_msnb_g lab=VDD}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l_msnb_t lab=bias_p}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l_msnb_b lab=ndacb}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l_msnb_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 420 0 0 {name=MDNB W=2 L=1 nf=1 mult=100 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l_mdnb_g lab=ngate}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l_mdnb_t lab=ndacb}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l_mdnb_b lab=VSS}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l_mdnb_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MSN0 W=0.5 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l_msn0_g lab=trim0}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l_msn0_t lab=bias_p}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l_msn0_b lab=ndac0}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l_msn0_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=MDN0 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l_mdn0_g lab=ngate}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l_mdn0_t lab=ndac0}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l_mdn0_b lab=VSS}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l_mdn0_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MSN1 W=0.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l_msn1_g lab=trim1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l_msn1_t lab=bias_p}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l_msn1_b lab=ndac1}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l_msn1_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=MDN1 W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l_mdn1_g lab=ngate}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l_mdn1_t lab=ndac1}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l_mdn1_b lab=VSS}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l_mdn1_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MSN2 W=0.5 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l_msn2_g lab=trim2}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l_msn2_t lab=bias_p}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l_msn2_b lab=ndac2}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l_msn2_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 420 0 0 {name=MDN2 W=2 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l_mdn2_g lab=ngate}
C {devices/lab_pin.sym} 2020 390 0 1 {name=l_mdn2_t lab=ndac2}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l_mdn2_b lab=VSS}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l_mdn2_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MSN3 W=0.5 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l_msn3_g lab=trim3}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l_msn3_t lab=bias_p}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l_msn3_b lab=ndac3}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l_msn3_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=MDN3 W=2 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l_mdn3_g lab=ngate}
C {devices/lab_pin.sym} 2220 390 0 1 {name=l_mdn3_t lab=ndac3}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l_mdn3_b lab=VSS}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l_mdn3_w lab=VSS}
T {W=0.5 per finger: NMOS switch, on with its trim bit; the base switch is always on} 1400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 280 0 0 {name=RS1
W=2
L=75.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 250 0 1 {name=l_rs1_t lab=fb}
C {devices/lab_pin.sym} 200 310 0 1 {name=l_rs1_b lab=r1}
C {devices/lab_pin.sym} 180 280 0 0 {name=l_rs1_w lab=VSS}
T {W=2 L=75.6: 0.62x the conductance of RS, on in ranges 1 to 3 (either trim bit)} 230 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 400 0 0 {name=MR1A W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 140 400 0 0 {name=l_mr1a_g lab=trim4}
C {devices/lab_pin.sym} 180 370 0 1 {name=l_mr1a_t lab=r1}
C {devices/lab_pin.sym} 180 430 0 1 {name=l_mr1a_b lab=VSS}
C {devices/lab_pin.sym} 180 400 0 1 {name=l_mr1a_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MR1B W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 400 0 0 {name=l_mr1b_g lab=trim5}
C {devices/lab_pin.sym} 320 370 0 1 {name=l_mr1b_t lab=r1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l_mr1b_b lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l_mr1b_w lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 280 0 0 {name=RS3
W=2
L=25.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 250 0 1 {name=l_rs3_t lab=fb}
C {devices/lab_pin.sym} 600 310 0 1 {name=l_rs3_b lab=r3}
C {devices/lab_pin.sym} 580 280 0 0 {name=l_rs3_w lab=VSS}
T {W=2 L=25.8: 1.6x the conductance of RS, on in range 3 only (both trim bits, switches in series)} 630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR3A W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_mr3a_g lab=trim4}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_mr3a_t lab=r3}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_mr3a_b lab=r3m}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_mr3a_w lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MR3B W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l_mr3b_g lab=trim5}
C {devices/lab_pin.sym} 620 490 0 1 {name=l_mr3b_t lab=r3m}
C {devices/lab_pin.sym} 620 550 0 1 {name=l_mr3b_b lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l_mr3b_w lab=VSS}
