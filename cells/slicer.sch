v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Double-tail latch comparator with a driven SR latch; evaluates while clk is high, q holds through precharge} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -550 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -450 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -400 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: precharge, small load on fp} 40 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=fp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: as M4} 440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l7 lab=fn}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt W=10: on at 60% of VDDQ at ss; area for offset within 15 fF of input; nf=2 halves the drain on fp} 40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l10 lab=fp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=M3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt W=10 nf=2: matched to M2} 440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l14 lab=fn}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: limits the current at 80% of VDDQ, which keeps the first-stage gain over the latch offset and lets the latch tail turn on first} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 100 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 220 70 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 220 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=4: fast, turns the latch tail on early} 840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l23 lab=clkd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: half the pfet} 840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l26 lab=clkd}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 0 {name=M8 W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=10: latch tail, on while clk is high; wide for regeneration at 0 C and 60% of VDDQ} 1240 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l29 lab=clkd}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l31 lab=top}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=5: latch pfet, fast regeneration and less latch offset} 1240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l34 lab=top}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M10 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=5: as M9} 1640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l38 lab=top}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l39 lab=outn}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: latch nfet} 1240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=1: latch nfet} 1640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l46 lab=outn}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: holds outp low until fp falls} 2040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l49 lab=fp}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l50 lab=outp}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M14 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: holds outn low until fn falls} 2440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l53 lab=fn}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l54 lab=outn}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: low threshold, early fall} 2840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l57 lab=outp}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l59 lab=outpb}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: 4x pfet keeps the threshold low} 2840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2780 -150 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 2820 -180 0 1 {name=l62 lab=outpb}
C {devices/lab_pin.sym} 2820 -120 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2820 -150 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -400 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=0.5: as M15} 3240 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 3220 -430 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 3220 -370 0 1 {name=l67 lab=outnb}
C {devices/lab_pin.sym} 3220 -400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: as M16} 3240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 3220 -180 0 1 {name=l70 lab=outnb}
C {devices/lab_pin.sym} 3220 -120 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 3220 -150 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=M19 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=3: sets q} 3640 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l73 lab=outpb}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: resets q, as fast as M19 sets it} 3640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l78 lab=q}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M21 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=3: as M19} 4040 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -400 0 0 {name=l81 lab=outnb}
C {devices/lab_pin.sym} 4020 -430 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 4020 -370 0 1 {name=l83 lab=qb}
C {devices/lab_pin.sym} 4020 -400 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -150 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W=2: as M20} 4040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l86 lab=qb}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=M23 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: weak, overdriven by M19 and M20} 4440 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l91 lab=q}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -150 0 0 {name=M24 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: weak keeper} 4440 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4380 -150 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 4420 -180 0 1 {name=l94 lab=q}
C {devices/lab_pin.sym} 4420 -120 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4420 -150 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -400 0 0 {name=M25 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: weak, overdriven by M21 and M22} 4840 -460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 -400 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 4820 -370 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 4820 -400 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -150 0 0 {name=M26 W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L=0.3: weak keeper} 4840 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4780 -150 0 0 {name=l101 lab=q}
C {devices/lab_pin.sym} 4820 -180 0 1 {name=l102 lab=qb}
C {devices/lab_pin.sym} 4820 -120 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 4820 -150 0 1 {name=l104 lab=VSS}
C {devices/capa.sym} 0 400 0 0 {name=C1 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l105 lab=fp}
C {devices/lab_pin.sym} 0 430 0 1 {name=l106 lab=VSS}
C {devices/capa.sym} 200 400 0 0 {name=C2 m=1 value=0.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 370 0 1 {name=l107 lab=fn}
C {devices/lab_pin.sym} 200 430 0 1 {name=l108 lab=VSS}
C {devices/capa.sym} 400 400 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 370 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 400 430 0 1 {name=l110 lab=VSS}
C {devices/capa.sym} 600 400 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 370 0 1 {name=l111 lab=outn}
C {devices/lab_pin.sym} 600 430 0 1 {name=l112 lab=VSS}
C {devices/capa.sym} 800 400 0 0 {name=C5 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 370 0 1 {name=l113 lab=q}
C {devices/lab_pin.sym} 800 430 0 1 {name=l114 lab=VSS}
C {devices/capa.sym} 1000 400 0 0 {name=C6 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l115 lab=qb}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l116 lab=VSS}
C {devices/capa.sym} 1200 400 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l117 lab=clkd}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l118 lab=VSS}
