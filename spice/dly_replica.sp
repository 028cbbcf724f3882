* Master sampled-clock delay: one clock phase through a copy of dly_master's enable gate and clock buffer,
* with a short fixed delay between them
* dly_master clocks its slicers with the line's output but samples each ck800 phase through one of these,
* so most of the master's own delay outside the line (enable gate, clock buffer, slicer) cancels and
* dly_cal locks the line alone at 2 UI plus the fixed delay. The line's range is 160 / (160 + k) of its
* delay at code 160, so that delay, and with it the fixed delay, sets the range.
* in_b is the phase's complement (the enable gate inverts, as in the master); out follows the phase.
.subckt dly_replica VDD VSS in_b en out
* enable gate copy: the master's NAND, loaded by a first stage's switch gates (pfet 64, lvt nfet 24)
XMgp1 gate in_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMgp2 gate en VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMgn1 gate in_b gatem VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMgn2 gatem en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMlp VDD gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XMln VSS gate VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_gate gate VSS 10f
* fixed delay: two 2/1 inverters, the first into a 2 x 2 um MIM (about 9 fF); an even count keeps the
* phase. The MIM slows the copy most at ss, where the line needs it: without it ss locked at trim 59 of 63.
XMp1 d1 gate VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMn1 d1 gate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMp2 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMn2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC1 d1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Cwire_d1 d1 VSS 2f
Cwire_d2 d2 VSS 2f
* clock buffer copy: 4/2 then 12/6 as in the master, into one slicer input
XMop1 mid d2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMon1 mid d2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMop2 out mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XMon2 out mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_mid mid VSS 3f
Cwire_out out VSS 5f
.ends dly_replica
