v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder: 74 taps from 44.7 to 92.8% of VDDQ, two-level tap tree, decap on vref} -1400 -1000 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1400 -800 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -1400 -760 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -1400 -720 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -1400 -680 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -1400 -640 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -1400 -600 0 0 {name=p6 lab=code5}
C {devices/ipin.sym} -1400 -560 0 0 {name=p7 lab=code6}
C {devices/opin.sym} -1400 -500 0 0 {name=p8 lab=vref}
C {devices/iopin.sym} -1400 -440 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1400 -400 0 0 {name=p10 lab=VDDQ}
C {devices/iopin.sym} -1400 -360 0 0 {name=p11 lab=VSS}

T {Ladder} -1160 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1100 -760 0 0 {name=RT[10:0] W=5.73 L=0.75 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} -1100 -790 0 1 {name=l1 lab=VDDQ,top[10:1]}
C {devices/lab_pin.sym} -1100 -730 0 1 {name=l2 lab=top[10:1],tap[73]}
C {devices/lab_pin.sym} -1120 -760 0 0 {name=l3 lab=VSS}
T {11 units above tap 73} -1060 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1100 -600 0 0 {name=RM[72:0] W=5.73 L=0.75 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} -1100 -630 0 1 {name=l4 lab=tap[73:1]}
C {devices/lab_pin.sym} -1100 -570 0 1 {name=l5 lab=tap[72:0]}
C {devices/lab_pin.sym} -1120 -600 0 0 {name=l6 lab=VSS}
T {73 steps of one unit} -1060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1100 -440 0 0 {name=RB[67:0] W=5.73 L=0.75 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} -1100 -470 0 1 {name=l7 lab=tap[0],bottom[67:1]}
C {devices/lab_pin.sym} -1100 -410 0 1 {name=l8 lab=bottom[67:1],VSS}
C {devices/lab_pin.sym} -1120 -440 0 0 {name=l9 lab=VSS}
T {68 units below tap 0} -1060 -450 0 0 0.2 0.2 {}
T {152 equal units keep the tap ratios at every corner: tap 0 at 68/152 = 44.7%,
tap 73 at 141/152 = 92.8%, steps of 1/152 = 0.658%. W=5.73 L=0.75 x2 is about
58 ohm a unit and 8.8 kohm in all (137 uA at 1.2 V). The ladder resistance is set
by settling: tap 0 sees 2.2 kohm, the largest source resistance of the step.} -1160 -360 0 0 0.2 0.2 {}

T {Tap tree, level A: tap to group} -860 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -760 0 0 {name=AN[79:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 -760 0 0 {name=l10 lab=10*fine[7:0]}
C {devices/lab_pin.sym} -780 -790 0 1 {name=l11 lab=7*tap[73],tap[72:0]}
C {devices/lab_pin.sym} -780 -730 0 1 {name=l12 lab=8*group[9],8*group[8],8*group[7],8*group[6],8*group[5],8*group[4],8*group[3],8*group[2],8*group[1],8*group[0]}
C {devices/lab_pin.sym} -780 -760 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -640 0 0 {name=AP[79:0] W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 -640 0 0 {name=l14 lab=10*fine_b[7:0]}
C {devices/lab_pin.sym} -780 -670 0 1 {name=l15 lab=7*tap[73],tap[72:0]}
C {devices/lab_pin.sym} -780 -610 0 1 {name=l16 lab=8*group[9],8*group[8],8*group[7],8*group[6],8*group[5],8*group[4],8*group[3],8*group[2],8*group[1],8*group[0]}
C {devices/lab_pin.sym} -780 -640 0 1 {name=l17 lab=VDDQ}
T {Tap 8g+f joins group g on fine line f. Group 9 holds taps 72 and 73,
and tap 73 fills its six unused slots, so codes 73 to 79 read as tap 73.
nfet lvt W=4 passes the low taps. pfet lvt W=8 L=0.35 in a well on VDDQ
passes the high taps with less body effect. Kept small, because all 80
and the ten group nodes load the ladder and slow its recovery.} -860 -560 0 0 0.2 0.2 {}

T {Tap tree, level B: group to vref} -300 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -760 0 0 {name=BN[9:0] W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -760 0 0 {name=l18 lab=coarse[9:0]}
C {devices/lab_pin.sym} -280 -790 0 1 {name=l19 lab=group[9:0]}
C {devices/lab_pin.sym} -280 -730 0 1 {name=l20 lab=vref}
C {devices/lab_pin.sym} -280 -760 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -640 0 0 {name=BP[9:0] W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -640 0 0 {name=l22 lab=coarse_b[9:0]}
C {devices/lab_pin.sym} -280 -670 0 1 {name=l23 lab=group[9:0]}
C {devices/lab_pin.sym} -280 -610 0 1 {name=l24 lab=vref}
C {devices/lab_pin.sym} -280 -640 0 1 {name=l25 lab=VDDQ}
T {2x level A: only eleven switches sit on vref.} -300 -570 0 0 0.2 0.2 {}

T {Codes 80 to 127: tap 73 straight to vref} 100 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -760 0 0 {name=ON W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -760 0 0 {name=l26 lab=over}
C {devices/lab_pin.sym} 120 -790 0 1 {name=l27 lab=tap[73]}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l28 lab=vref}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -640 0 0 {name=OP W=16 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l30 lab=over_b}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l31 lab=tap[73]}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l32 lab=vref}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l33 lab=VDDQ}
T {Same size as level B. No coarse line is high for these codes.} 100 -570 0 0 0.2 0.2 {}

T {over = code6 & (code5 | code4): complex gate and inverter} 400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -760 0 0 {name=VN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 430 -760 0 0 {name=l34 lab=code6}
C {devices/lab_pin.sym} 470 -790 0 1 {name=l35 lab=over_b}
C {devices/lab_pin.sym} 470 -730 0 1 {name=l36 lab=over_mid}
C {devices/lab_pin.sym} 470 -760 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 -660 0 0 {name=VN[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 430 -660 0 0 {name=l38 lab=code5,code4}
C {devices/lab_pin.sym} 470 -690 0 1 {name=l39 lab=over_mid}
C {devices/lab_pin.sym} 470 -630 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 470 -660 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -760 0 0 {name=VP6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -760 0 0 {name=l42 lab=code6}
C {devices/lab_pin.sym} 620 -790 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l44 lab=over_b}
C {devices/lab_pin.sym} 620 -760 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -760 0 0 {name=VP[1:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 730 -760 0 0 {name=l46 lab=code5,code4}
C {devices/lab_pin.sym} 770 -790 0 1 {name=l47 lab=VDD,over_up}
C {devices/lab_pin.sym} 770 -730 0 1 {name=l48 lab=over_up,over_b}
C {devices/lab_pin.sym} 770 -760 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -760 0 0 {name=VIP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -760 0 0 {name=l50 lab=over_b}
C {devices/lab_pin.sym} 920 -790 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l52 lab=over}
C {devices/lab_pin.sym} 920 -760 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -660 0 0 {name=VIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l54 lab=over_b}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l55 lab=over}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 920 -660 0 1 {name=l57 lab=VSS}

T {Code complements} -1160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -180 0 0 {name=LP[6:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1120 -180 0 0 {name=l98 lab=code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} -1080 -210 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} -1080 -150 0 1 {name=l100 lab=code6_b,code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -80 0 0 {name=LN[6:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1120 -80 0 0 {name=l102 lab=code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} -1080 -110 0 1 {name=l103 lab=code6_b,code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {devices/lab_pin.sym} -1080 -50 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} -1080 -80 0 1 {name=l105 lab=VSS}

T {Fine decoder: code2..code0 to fine[7:0], NAND3 and inverter} -860 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=FN2[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l106 lab=4*code2,4*code2_b}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l107 lab=fine_b[7:0]}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l108 lab=fine_mid2[7:0]}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 -110 0 0 {name=FN1[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 -110 0 0 {name=l110 lab=2*code1,2*code1_b,2*code1,2*code1_b}
C {devices/lab_pin.sym} -780 -140 0 1 {name=l111 lab=fine_mid2[7:0]}
C {devices/lab_pin.sym} -780 -80 0 1 {name=l112 lab=fine_mid1[7:0]}
C {devices/lab_pin.sym} -780 -110 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 -20 0 0 {name=FN0[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 -20 0 0 {name=l114 lab=code0,code0_b,code0,code0_b,code0,code0_b,code0,code0_b}
C {devices/lab_pin.sym} -780 -50 0 1 {name=l115 lab=fine_mid1[7:0]}
C {devices/lab_pin.sym} -780 10 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} -780 -20 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -650 -200 0 0 {name=FP[23:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -670 -200 0 0 {name=l118 lab=4*code2,4*code2_b,2*code1,2*code1_b,2*code1,2*code1_b,code0,code0_b,code0,code0_b,code0,code0_b,code0,code0_b}
C {devices/lab_pin.sym} -630 -230 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} -630 -170 0 1 {name=l120 lab=3*fine_b[7:0]}
C {devices/lab_pin.sym} -630 -200 0 1 {name=l121 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=FIP[7:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l122 lab=fine_b[7:0]}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l124 lab=fine[7:0]}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=FIN[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l126 lab=fine_b[7:0]}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l127 lab=fine[7:0]}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l129 lab=VSS}

T {Coarse decoder: code6..code3 to coarse[9:0], NAND4 and inverter} -300 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=CN6[9:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l130 lab=2*code6,8*code6_b}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l131 lab=coarse_b[9:0]}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l132 lab=coarse_mid3[9:0]}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -110 0 0 {name=CN5[9:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -110 0 0 {name=l134 lab=2*code5_b,4*code5,4*code5_b}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l135 lab=coarse_mid3[9:0]}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l136 lab=coarse_mid2[9:0]}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -20 0 0 {name=CN4[9:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -20 0 0 {name=l138 lab=2*code4_b,2*code4,2*code4_b,2*code4,2*code4_b}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l139 lab=coarse_mid2[9:0]}
C {devices/lab_pin.sym} -280 10 0 1 {name=l140 lab=coarse_mid1[9:0]}
C {devices/lab_pin.sym} -280 -20 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 70 0 0 {name=CN3[9:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 70 0 0 {name=l142 lab=code3,code3_b,code3,code3_b,code3,code3_b,code3,code3_b,code3,code3_b}
C {devices/lab_pin.sym} -280 40 0 1 {name=l143 lab=coarse_mid1[9:0]}
C {devices/lab_pin.sym} -280 100 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} -280 70 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -200 0 0 {name=CP[39:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -170 -200 0 0 {name=l146 lab=2*code6,8*code6_b,2*code5_b,4*code5,4*code5_b,2*code4_b,2*code4,2*code4_b,2*code4,2*code4_b,code3,code3_b,code3,code3_b,code3,code3_b,code3,code3_b,code3,code3_b}
C {devices/lab_pin.sym} -130 -230 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} -130 -170 0 1 {name=l148 lab=4*coarse_b[9:0]}
C {devices/lab_pin.sym} -130 -200 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=CIP[9:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l150 lab=coarse_b[9:0]}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l152 lab=coarse[9:0]}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=CIN[9:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l154 lab=coarse_b[9:0]}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l155 lab=coarse[9:0]}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l156 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l157 lab=VSS}
T {Coarse line 9 covers codes 72 to 79. Codes 80 to 127 raise no coarse line.} -300 140 0 0 0.2 0.2 {}
T {Decoder and inverter devices W=1 (pfet W=2 where it drives): minimum size,
since the lines only have to switch well inside the 50 ns settling.} -860 140 0 0 0.2 0.2 {}

T {Decap} 400 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -160 0 0 {name=CD W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -190 0 1 {name=l158 lab=vref}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l159 lab=VSS}
T {24 x 24 um MIM: 1.17 pF, 1.03 pF at low cap. Holds slicer kickback
near 1 mV. Settling time grows with it (44 ns at ss). Top plate on vref.} 500 -180 0 0 0.2 0.2 {}

T {Wire loads} 400 -60 0 0 0.3 0.3 {}
C {devices/capa.sym} 450 40 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 450 10 0 1 {name=l160 lab=vref}
C {devices/lab_pin.sym} 450 70 0 1 {name=l161 lab=VSS}
T {wire load} 470 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 40 0 0 {name=CW2[7:0] m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 10 0 1 {name=l162 lab=fine[7:0]}
C {devices/lab_pin.sym} 600 70 0 1 {name=l163 lab=VSS}
T {wire load} 620 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 40 0 0 {name=CW3[9:0] m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 750 10 0 1 {name=l164 lab=coarse[9:0]}
C {devices/lab_pin.sym} 750 70 0 1 {name=l165 lab=VSS}
T {wire load} 770 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 40 0 0 {name=CW4[13:0] m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 10 0 1 {name=l166 lab=code6,code5,code4,code3,code2,code1,code0,code6_b,code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {devices/lab_pin.sym} 900 70 0 1 {name=l167 lab=VSS}
T {wire load} 920 30 0 0 0.2 0.2 {}
