* Byte master line: a dly_line on ck800 behind an enable gate, and two slicers clocked by its output
* dly_cal holds the master at code 160 while it trims, so that one clock period (2 UI) of ck800 fits the
* line; the slicer on ck800 against ck800b flips at 1 and 2 UI of delay, the one on ck800q against
* ck800qb at 1.5 UI. hit_2ui and hit_90 are the slicers' q outputs, still asynchronous to clk.
* The slicers sample each phase through a dly_replica (enable gate and clock buffer copies and a fixed
* delay), so the delay that dly_cal holds at 2 UI is the line's plus the master's overhead less the
* replica's: the line alone at code 160 sits at 2 UI plus the replica's fixed delay.
* Supplies and bias come first in the port list (see dly_line: ngspice and long port lists).
.subckt dly_master VDD VSS bias_p bias_n ck800 ck800b ck800q ck800qb en hit_2ui hit_90
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 sel88 sel89 sel90 sel91 sel92 sel93 sel94 sel95
+ sel96 sel97 sel98 sel99 sel100 sel101 sel102 sel103 sel104 sel105 sel106 sel107 sel108 sel109 sel110 sel111
+ sel112 sel113 sel114 sel115 sel116 sel117 sel118 sel119 sel120 sel121 sel122 sel123 sel124 sel125 sel126 sel127
+ sel128 sel129 sel130 sel131 sel132 sel133 sel134 sel135 sel136 sel137 sel138 sel139 sel140 sel141 sel142 sel143
+ sel144 sel145 sel146 sel147 sel148 sel149 sel150 sel151 sel152 sel153 sel154 sel155 sel156 sel157 sel158 sel159
* enable gate: NAND of ck800b and en, so the line's input follows ck800 while en is high and rests high
* while en is low; W=20/40 drives the first stage's switches (88 um) as the slice's share of dqs_rx does
XMgp1 line_in ck800b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMgp2 line_in en VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMgn1 line_in ck800b gatem VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XMgn2 gatem en VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_in line_in VSS 10f
Xline line_in line_out bias_p bias_n VDD VSS
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71 sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79
+ sel80 sel81 sel82 sel83 sel84 sel85 sel86 sel87 sel88 sel89 sel90 sel91 sel92 sel93 sel94 sel95
+ sel96 sel97 sel98 sel99 sel100 sel101 sel102 sel103 sel104 sel105 sel106 sel107 sel108 sel109 sel110 sel111
+ sel112 sel113 sel114 sel115 sel116 sel117 sel118 sel119 sel120 sel121 sel122 sel123 sel124 sel125 sel126 sel127
+ sel128 sel129 sel130 sel131 sel132 sel133 sel134 sel135 sel136 sel137 sel138 sel139 sel140 sel141 sel142 sel143
+ sel144 sel145 sel146 sel147 sel148 sel149 sel150 sel151 sel152 sel153 sel154 sel155 sel156 sel157 sel158 sel159
+ dly_line
* clock buffer: the line's output into an inverter of clk_split's input size (4/2, so the master is
* timed at the same threshold as the slice's slicers), then 12/6 into the slicers; a second 4/2 input
* stands for the slice's second clock splitter
XMop1 clk_mid line_out VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMon1 clk_mid line_out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMop2 slice_clk clk_mid VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
XMon2 slice_clk clk_mid VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 mult=1 m=1
XMlp load_mid line_out VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMln load_mid line_out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Cwire_mid clk_mid VSS 3f
Cwire_load load_mid VSS 3f
* sampled phases: each through its own replica, fed with its complement (the enable gate inverts)
Xrep_t VDD VSS ck800b en ck800_d dly_replica
Xrep_c VDD VSS ck800 en ck800b_d dly_replica
Xrep_qt VDD VSS ck800qb en ck800q_d dly_replica
Xrep_qc VDD VSS ck800q en ck800qb_d dly_replica
* slicers: q is high when the first input is above the second at the clock's rising edge; with a fixed
* 15 fF for the wire to them
Xhit_2ui ck800_d ck800b_d slice_clk hit_2ui hit_2ui_b VDD VSS slicer
Xhit_90 ck800q_d ck800qb_d slice_clk hit_90 hit_90_b VDD VSS slicer
Cslice_clk slice_clk VSS 15f
Cq_2ui hit_2ui VSS 2f
Cq_90 hit_90 VSS 2f
.ends dly_master
