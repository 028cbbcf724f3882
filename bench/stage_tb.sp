* Delay stage testbench: one dly_stage loaded as in the line, driven by a stage of its own kind
* stage.py fills the lines marked @: supply, bias, selects, source edges and control.
* @HEADER
* @NETLIST
* @PARAMS

* supplies
VDD VDD 0 {vdd_supply}
VSS VSS 0 0

* Starving bias for the current search: the reference current into copies of dly_bias's output devices,
* 1/8 of the stage's starving devices, so the stage carries eight times the reference while its switches
* are on. The step run takes dly_bias itself at a trim instead.
.subckt mirror_bias bias_p bias_n VDD VSS
Iref bias_p VSS {iref}
XMPF bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
XMPM bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
XMND bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
* the line's bias decoupling as in dly_bias
Cbias_p bias_p VDD 0.8p
Cbias_n bias_n VSS 0.8p
.ends mirror_bias
* @BIAS

* source edges through a CMOS buffer, so the first stage sees a driven edge as from dqs_rx
* @SOURCE
Rsource src srcr 100
XMdp drive srcr VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0 mult=1 m=1
XMdn drive srcr VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* previous stage, stage under test, next stage; wires as in dly_line
* @STAGES
Cwire_in stage_in VSS 3f
Cwire_out stage_out VSS 3f
Cwire_next next_out VSS 3f
* the next stage drives the following stage's switches: one more stage as its load
* @TAIL

* selects, driven through 1 kohm where the run steps them
* @SELECTS

.option method=gear
* @CONTROL
.end
