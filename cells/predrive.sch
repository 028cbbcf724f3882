v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=wr_en}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=term4}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=term2}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=term1}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=dx}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=pu_en_a}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=pu_en_b}
C {devices/opin.sym} -600 320 0 0 {name=p9 lab=pu_en_c}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPin W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=din}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=din_b}
T {W=1/2: light load on the serialiser} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNin W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 lab=din}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=din_b}
C {devices/lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPgatea W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=din_b}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 lab=dx_b}
T {W=4: fanout 3 into the output inverter} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPgateb W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=wr_en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l16 lab=dx_b}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNgatea W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l17 lab=din_b}
C {devices/lab_pin.sym} 420 70 0 1 {name=l18 lab=dx_b}
C {devices/lab_pin.sym} 420 100 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 130 0 1 {name=l20 lab=mid_gate}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNgateb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l21 lab=wr_en}
C {devices/lab_pin.sym} 420 170 0 1 {name=l22 lab=mid_gate}
C {devices/lab_pin.sym} 420 200 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 230 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPout W=24 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l25 lab=dx_b}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l28 lab=dx}
T {W=12/24: drives 14 leg input inverters} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNout W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 100 0 0 {name=l29 lab=dx_b}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l30 lab=dx}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPcb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l33 lab=term4}
C {devices/lab_pin.sym} 20 570 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l36 lab=mid_c}
T {static, minimum} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPca W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l37 lab=wr_en}
C {devices/lab_pin.sym} 20 670 0 1 {name=l38 lab=mid_c}
C {devices/lab_pin.sym} 20 700 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 730 0 1 {name=l40 lab=pu_en_c_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNca W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l41 lab=wr_en}
C {devices/lab_pin.sym} 20 770 0 1 {name=l42 lab=pu_en_c_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 830 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNcb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 800 0 0 {name=l45 lab=term4}
C {devices/lab_pin.sym} 220 770 0 1 {name=l46 lab=pu_en_c_b}
C {devices/lab_pin.sym} 220 800 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 220 830 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPc W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l49 lab=pu_en_c_b}
C {devices/lab_pin.sym} 420 570 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 420 630 0 1 {name=l52 lab=pu_en_c}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNc W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l53 lab=pu_en_c_b}
C {devices/lab_pin.sym} 420 670 0 1 {name=l54 lab=pu_en_c}
C {devices/lab_pin.sym} 420 700 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 420 730 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPbb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 lab=term2}
C {devices/lab_pin.sym} 820 570 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=l60 lab=mid_b}
T {static, minimum} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MPba W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 700 0 0 {name=l61 lab=pu_en_c}
C {devices/lab_pin.sym} 820 670 0 1 {name=l62 lab=mid_b}
C {devices/lab_pin.sym} 820 700 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 820 730 0 1 {name=l64 lab=pu_en_b_b}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNba W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 800 0 0 {name=l65 lab=pu_en_c}
C {devices/lab_pin.sym} 820 770 0 1 {name=l66 lab=pu_en_b_b}
C {devices/lab_pin.sym} 820 800 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 830 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNbb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 800 0 0 {name=l69 lab=term2}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l70 lab=pu_en_b_b}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l73 lab=pu_en_b_b}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l76 lab=pu_en_b}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l77 lab=pu_en_b_b}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l78 lab=pu_en_b}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPab W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=term1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l84 lab=mid_a}
T {static, minimum} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPaa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l85 lab=pu_en_b}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l86 lab=mid_a}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l88 lab=pu_en_a_b}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNaa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l89 lab=pu_en_b}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l90 lab=pu_en_a_b}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MNab W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l93 lab=term1}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l94 lab=pu_en_a_b}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l97 lab=pu_en_a_b}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l100 lab=pu_en_a}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MNa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l101 lab=pu_en_a_b}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l102 lab=pu_en_a}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l104 lab=VSS}
C {devices/capa.sym} 1400 0 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l105 lab=din_b}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l106 lab=VSS}
T {wire load} 1440 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1550 0 0 0 {name=C2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l107 lab=dx_b}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l108 lab=VSS}
T {wire load} 1590 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 0 0 0 {name=C3 m=1 value=30f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l109 lab=dx}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l110 lab=VSS}
T {wire load} 1740 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 0 0 0 {name=C4 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1850 -30 0 1 {name=l111 lab=pu_en_a}
C {devices/lab_pin.sym} 1850 30 0 1 {name=l112 lab=VSS}
T {wire load} 1890 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 0 0 0 {name=C5 m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l113 lab=pu_en_b}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l114 lab=VSS}
T {wire load} 2040 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2150 0 0 0 {name=C6 m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l115 lab=pu_en_c}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l116 lab=VSS}
T {wire load} 2190 -10 0 0 0.2 0.2 {}
