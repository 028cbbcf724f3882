v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Strobe quiet detector: node t is charged from a copy of the lines' starving current while clk is low and cleared at once while it is high; preset = rst or t past the inverter's threshold, so the dividers are preset once the strobe has been low for T_q} -400 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -900 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -850 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -400 -800 0 0 {name=p3 lab=bias_p}
C {devices/opin.sym} -400 -750 0 0 {name=p4 lab=preset}
C {devices/iopin.sym} -400 -700 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -650 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -900 0 0 {name=MB W=0.62 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt L=0.35 as the stage's starving pfet: the current dly_cal trims the lines to, about 9 uA; W=0.62 puts T_q near 3.4 ns with CT} 40 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l1 lab=bias_p}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 lab=sc}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MS W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.84: switch, on while the strobe is low; small, so that sc dumps little charge on t at each falling edge} 40 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l6 lab=sc}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l7 lab=t}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MR W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: clears t within about 50 ps of a rising edge, so the release is early in the preamble's toggle} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l10 lab=t}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=CT model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
T {3.3x3.3 um, the line's own unit: T_q follows the lines' capacitance and current over the corners} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l13 lab=t}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MTP W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1.26: threshold inverter; its pull-up makes the release edge} 440 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l15 lab=t}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l17 lab=active}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MTN W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.63: half the pfet, threshold near VDD/2} 440 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l19 lab=t}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l20 lab=active}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.84: rst is static while a read runs} 840 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l23 lab=rst}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l25 lab=rstb}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -650 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.42: minimum} 840 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l27 lab=rst}
C {devices/lab_pin.sym} 820 -680 0 1 {name=l28 lab=rstb}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: NAND pull-up, asserts preset; its edge is not timed} 1240 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l31 lab=active}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l33 lab=preset}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: as MPA} 1640 -960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l35 lab=rstb}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l37 lab=preset}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -650 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: series pair, releases both dividers' resets} 1240 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l39 lab=active}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l40 lab=preset}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l41 lab=na}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: series pair} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l43 lab=rstb}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l44 lab=na}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l46 lab=VSS}
C {devices/capa.sym} 400 -150 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l47 lab=t}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l48 lab=VSS}
C {devices/capa.sym} 600 -150 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l49 lab=active}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 800 -150 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l51 lab=preset}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l52 lab=VSS}
T {wire loads; preset runs to both dividers} 400 -80 0 0 0.2 0.2 {}
