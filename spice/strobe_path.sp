* Byte load on the dqs_rx clock output, beside the slice's own dly_line
* Seven dummy first stages (all units off) stand for the other lines of the byte. Each dummy output
* carries one stage input, drawn as the switch pair of a dly_stage (MPS W=64, MNS lvt W=24).
* Trunk: 300 um of met3, 0.3 um wide: 46 ohm (0.046 ohm/sq) and an estimated 45 fF (0.15 fF/um
* with coupling), as two pi sections.
.subckt dqs_load clk bias_p bias_n VDD VSS
Rtrunk1 clk trunk1 sky130_fd_pr__res_generic_m3 W=0.3 L=150
Rtrunk2 trunk1 trunk2 sky130_fd_pr__res_generic_m3 W=0.3 L=150
Ctrunk0 clk VSS 11f
Ctrunk1 trunk1 VSS 22f
Ctrunk2 trunk2 VSS 11f
* The seven dummies share input, bias and load, so they are one instance with m=7 (run with
* ngbehavior=hs, under which m on an instance multiplies the kit devices' own m)
Xdummy trunk2 dummy
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ bias_p bias_n VDD VSS dly_stage m=7
XMloadp next dummy VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=7 m=7
XMloadn next dummy VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=7 m=7
.ends dqs_load
