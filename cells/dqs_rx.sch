v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1100 -400 0 0 {name=p1 lab=dqs_t}
C {devices/ipin.sym} -1100 -380 0 0 {name=p2 lab=dqs_c}
C {devices/ipin.sym} -1100 -360 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -1100 -340 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -1100 -320 0 0 {name=p5 lab=clkb}
C {devices/iopin.sym} -1100 -300 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1100 -280 0 0 {name=p7 lab=VDDQ}
C {devices/iopin.sym} -1100 -260 0 0 {name=p8 lab=VSS}
T {VDDQ is unused inside: the pads and their termination sit on it} -1100 -200 0 0 0.2 0.2 {}
T {Tail reference: the Vgs of MR1 across RS sets the current, so it moves about 0.1% for 1% of VDD} -1700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1700 160 0 0 {name=MP1 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1720 160 0 0 {name=l_mp1_g lab=pb}
C {devices/lab_pin.sym} -1680 130 0 1 {name=l_mp1_s lab=VDD}
C {devices/lab_pin.sym} -1680 190 0 1 {name=l_mp1_d lab=pb}
C {devices/lab_pin.sym} -1680 160 0 1 {name=l_mp1_b lab=VDD}
T {lvt W=20 L=2: mirror; long for output resistance, wide for headroom at 1.62 V} -1650 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1300 160 0 0 {name=MP2 W=20 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1320 160 0 0 {name=l_mp2_g lab=pb}
C {devices/lab_pin.sym} -1280 130 0 1 {name=l_mp2_s lab=VDD}
C {devices/lab_pin.sym} -1280 190 0 1 {name=l_mp2_d lab=g2}
C {devices/lab_pin.sym} -1280 160 0 1 {name=l_mp2_b lab=VDD}
T {lvt W=20 L=2: as MP1} -1250 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 160 0 0 {name=MPO W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -920 160 0 0 {name=l_mpo_g lab=pb}
C {devices/lab_pin.sym} -880 130 0 1 {name=l_mpo_s lab=VDD}
C {devices/lab_pin.sym} -880 190 0 1 {name=l_mpo_d lab=nr}
C {devices/lab_pin.sym} -880 160 0 1 {name=l_mpo_b lab=VDD}
T {lvt W=40 L=2: twice MP1, 58 uA into MRB at tt (46 at ss, 68 at ff)} -850 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1700 300 0 0 {name=MR2 W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1720 300 0 0 {name=l_mr2_g lab=g2}
C {devices/lab_pin.sym} -1680 270 0 1 {name=l_mr2_d lab=pb}
C {devices/lab_pin.sym} -1680 330 0 1 {name=l_mr2_s lab=rs}
C {devices/lab_pin.sym} -1680 300 0 1 {name=l_mr2_b lab=VSS}
T {lvt W=40 L=1: follower onto RS; lvt and wide keep g2 near 1.2 V at worst, for MP2's headroom} -1650 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 300 0 0 {name=MR1 W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1320 300 0 0 {name=l_mr1_g lab=rs}
C {devices/lab_pin.sym} -1280 270 0 1 {name=l_mr1_d lab=g2}
C {devices/lab_pin.sym} -1280 330 0 1 {name=l_mr1_s lab=VSS}
C {devices/lab_pin.sym} -1280 300 0 1 {name=l_mr1_b lab=VSS}
T {lvt W=40 L=1: its Vgs, about 0.5 V, sits across RS; the loop holds its current at MP2's} -1250 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1680 440 0 0 {name=RS
W=1
L=54
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -1680 410 0 1 {name=l_rs_t lab=rs}
C {devices/lab_pin.sym} -1680 470 0 1 {name=l_rs_b lab=VSS}
C {devices/lab_pin.sym} -1700 440 0 0 {name=l_rs_w lab=VSS}
T {W=1 L=54: 18 kohm, 29 uA a branch at tt} -1650 390 0 0 0.2 0.2 {}
T {Start-up: the loop also rests with no current; MSU pulls pb down until g2 rises} -1300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 460 0 0 {name=MSP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1320 460 0 0 {name=l_msp_g lab=VSS}
C {devices/lab_pin.sym} -1280 430 0 1 {name=l_msp_s lab=VDD}
C {devices/lab_pin.sym} -1280 490 0 1 {name=l_msp_d lab=su}
C {devices/lab_pin.sym} -1280 460 0 1 {name=l_msp_b lab=VDD}
T {W=0.42 L=8: weak pull-up} -1250 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1300 580 0 0 {name=MSN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1320 580 0 0 {name=l_msn_g lab=g2}
C {devices/lab_pin.sym} -1280 550 0 1 {name=l_msn_d lab=su}
C {devices/lab_pin.sym} -1280 610 0 1 {name=l_msn_s lab=VSS}
C {devices/lab_pin.sym} -1280 580 0 1 {name=l_msn_b lab=VSS}
T {W=1 L=0.5: holds su low once g2 is up} -1250 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 580 0 0 {name=MSU W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -920 580 0 0 {name=l_msu_g lab=su}
C {devices/lab_pin.sym} -880 550 0 1 {name=l_msu_d lab=pb}
C {devices/lab_pin.sym} -880 610 0 1 {name=l_msu_s lab=VSS}
C {devices/lab_pin.sym} -880 580 0 1 {name=l_msu_b lab=VSS}
T {W=0.42 L=1: start-up pull on pb, off in operation} -850 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -900 -80 0 0 {name=MRB W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -920 -80 0 0 {name=l4 lab=nr}
C {devices/lab_pin.sym} -880 -110 0 1 {name=l5 lab=nr}
C {devices/lab_pin.sym} -880 -50 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -880 -80 0 1 {name=l7 lab=VSS}
T {L=1: mirror reference, fed by MPO} -850 -130 0 0 0.2 0.2 {}
T {Both amplifiers favour dqs_c (wider device) so an idle strobe reads low} -700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=MA3 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -720 -200 0 0 {name=l8 lab=da}
C {devices/lab_pin.sym} -680 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -680 -170 0 1 {name=l10 lab=da}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=MA4 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l12 lab=da}
C {devices/lab_pin.sym} -480 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -480 -170 0 1 {name=l14 lab=oa}
C {devices/lab_pin.sym} -480 -200 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 -80 0 0 {name=MA1 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -720 -80 0 0 {name=l16 lab=dqs_t}
C {devices/lab_pin.sym} -680 -110 0 1 {name=l17 lab=da}
C {devices/lab_pin.sym} -680 -50 0 1 {name=l18 lab=ta}
C {devices/lab_pin.sym} -680 -80 0 1 {name=l19 lab=VSS}
T {W=8 against 16: built-in offset} -650 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -80 0 0 {name=MA2 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -520 -80 0 0 {name=l20 lab=dqs_c}
C {devices/lab_pin.sym} -480 -110 0 1 {name=l21 lab=oa}
C {devices/lab_pin.sym} -480 -50 0 1 {name=l22 lab=ta}
C {devices/lab_pin.sym} -480 -80 0 1 {name=l23 lab=VSS}
T {W=16: dqs_c side wider} -450 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 40 0 0 {name=MAT W=28 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -620 40 0 0 {name=l24 lab=nr}
C {devices/lab_pin.sym} -580 10 0 1 {name=l25 lab=ta}
C {devices/lab_pin.sym} -580 70 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -580 40 0 1 {name=l27 lab=VSS}
T {W=28 L=1: 14x, 1 mA tail to drive the NAND directly} -550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MB3 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l28 lab=db}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l30 lab=db}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MB4 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l32 lab=db}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l34 lab=ob}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -80 0 0 {name=MB1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -320 -80 0 0 {name=l36 lab=dqs_c}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l37 lab=db}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l38 lab=tb}
C {devices/lab_pin.sym} -280 -80 0 1 {name=l39 lab=VSS}
T {W=16: dqs_c side wider} -250 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -80 0 0 {name=MB2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l40 lab=dqs_t}
C {devices/lab_pin.sym} -80 -110 0 1 {name=l41 lab=ob}
C {devices/lab_pin.sym} -80 -50 0 1 {name=l42 lab=tb}
C {devices/lab_pin.sym} -80 -80 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=MBT W=28 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 40 0 0 {name=l44 lab=nr}
C {devices/lab_pin.sym} -180 10 0 1 {name=l45 lab=tb}
C {devices/lab_pin.sym} -180 70 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} -180 40 0 1 {name=l47 lab=VSS}
C {devices/capa.sym} -500 160 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -500 130 0 1 {name=l48 lab=oa}
C {devices/lab_pin.sym} -500 190 0 1 {name=l49 lab=VSS}
T {wire load} -470 110 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 160 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -100 130 0 1 {name=l50 lab=ob}
C {devices/lab_pin.sym} -100 190 0 1 {name=l51 lab=VSS}
T {wire load} -70 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MG1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l52 lab=gate}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l54 lab=gateb}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MG2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l56 lab=gate}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l57 lab=gateb}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MK1 W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l60 lab=gate}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l62 lab=kn}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MK2 W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l64 lab=oa}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l66 lab=kn}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l67 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=MK3 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l68 lab=oa}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l69 lab=kn}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l70 lab=km}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l71 lab=VSS}
T {W=20: 2-stack NAND, equal edges; drives the 204 um clock driver} 750 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=MK4 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 40 0 0 {name=l72 lab=gate}
C {devices/lab_pin.sym} 720 10 0 1 {name=l73 lab=km}
C {devices/lab_pin.sym} 720 70 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 720 40 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MK5 W=144 L=0.15 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l76 lab=kn}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l78 lab=clk}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l79 lab=VDD}
T {W=144/60: drives eight first stages (their switches, 88 um each, about 1.2 pF) and the trunk} 1150 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -80 0 0 {name=MK6 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l80 lab=kn}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l81 lab=clk}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=ML1 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 200 0 0 {name=l84 lab=gateb}
C {devices/lab_pin.sym} 720 170 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 720 230 0 1 {name=l86 lab=lm}
C {devices/lab_pin.sym} 720 200 0 1 {name=l87 lab=VDD}
T {W=12: 2-stack NOR, equal edges} 750 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=ML2 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 320 0 0 {name=l88 lab=ob}
C {devices/lab_pin.sym} 720 290 0 1 {name=l89 lab=lm}
C {devices/lab_pin.sym} 720 350 0 1 {name=l90 lab=kp}
C {devices/lab_pin.sym} 720 320 0 1 {name=l91 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=ML3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 320 0 0 {name=l92 lab=ob}
C {devices/lab_pin.sym} 920 290 0 1 {name=l93 lab=kp}
C {devices/lab_pin.sym} 920 350 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 920 320 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=ML4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l96 lab=gateb}
C {devices/lab_pin.sym} 1120 290 0 1 {name=l97 lab=kp}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=ML5 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l100 lab=kp}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l102 lab=clkb}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l103 lab=VDD}
T {W=12/5: clkb drives the divider only} 1350 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=ML6 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l104 lab=kp}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l105 lab=clkb}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l107 lab=VSS}
C {devices/capa.sym} 1500 -200 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l108 lab=kn}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l109 lab=VSS}
T {wire load} 1530 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 200 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l110 lab=kp}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l111 lab=VSS}
T {wire load} 1530 150 0 0 0.2 0.2 {}
