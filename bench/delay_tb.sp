* Strobe path delay testbench: POD strobe into dqs_rx at its byte load, dly_bias and dly_line
* delay.py fills the lines marked @ and writes one deck per group of codes.
* @HEADER
* @NETLIST
* @PARAMS

* supplies
VDD VDD 0 {vdd_supply}
VDDQ VDDQ 0 {vddq_supply}
VSS VSS 0 0
Ven en 0 {vdd_supply}

* DRAM strobe driver: 34 ohm Thevenin source with 60 ps edges, against the 60 ohm termination.
* The source rests at VDDQ while idle, so both pins sit at VDDQ as with the driver off.
Vt srct 0 PWL(0 {vddq_supply} {t_pre} {vddq_supply} {t_pre+edge} 0
+ {t_edge1} 0 {t_edge1+edge} {vddq_supply}
+ {t_edge1+ui} {vddq_supply} {t_edge1+ui+edge} 0
+ {t_edge1+2*ui} 0 {t_edge1+2*ui+edge} {vddq_supply}
+ {t_edge1+3*ui} {vddq_supply} {t_edge1+3*ui+edge} 0)
Vc srcc 0 PWL(0 {vddq_supply} {t_edge1} {vddq_supply} {t_edge1+edge} 0
+ {t_edge1+ui} 0 {t_edge1+ui+edge} {vddq_supply}
+ {t_edge1+2*ui} {vddq_supply} {t_edge1+2*ui+edge} 0
+ {t_edge1+3*ui} 0 {t_edge1+3*ui+edge} {vddq_supply})
Rsource_t srct dqs_t 34
Rsource_c srcc dqs_c 34
Rodt_t dqs_t VDDQ 60
Rodt_c dqs_c VDDQ 60
* pad and ESD
Cpad_t dqs_t 0 200f
Cpad_c dqs_c 0 200f

* gate opens in the preamble, driven through 1 kohm
Vgate gsrc 0 PWL(0 0 {t_pre} 0 {t_pre+edge} {vdd_supply})
Rgate gsrc gate 1k

Xrx dqs_t dqs_c gate clk clkb VDD VDDQ VSS dqs_rx
Xload clk bias_p bias_n VDD VSS dqs_load
Xbias bias_p bias_n en VDD VSS dly_bias
* @LINE

* next stages: a slicer clock input on out, the divider input on clkb
XMop outn out VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMon outn out VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMbp clkbn clkb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMbn clkbn clkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* @SELECTS

.option method=gear
* @CONTROL
.end
