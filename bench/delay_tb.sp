* Strobe path delay testbench: POD strobe bursts into dqs_rx at its byte load, dly_bias and dly_line
* delay.py fills the lines marked @: one burst of four strobe edges per code, selects stepped between bursts.
* @HEADER
* @NETLIST
* @PARAMS

* supplies
VDD VDD 0 {vdd_supply}
VDDQ VDDQ 0 {vddq_supply}
VSS VSS 0 0
Ven en 0 {vdd_supply}

* DRAM strobe driver: 34 ohm Thevenin sources with 60 ps edges, against the 60 ohm termination.
* Between bursts both sources rest at VDDQ, so both pins sit at VDDQ as with the driver off.
* @SOURCES
Rsource_t srct dqs_t 34
Rsource_c srcc dqs_c 34
Rodt_t dqs_t VDDQ 60
Rodt_c dqs_c VDDQ 60
* pad and ESD
Cpad_t dqs_t 0 200f
Cpad_c dqs_c 0 200f

* gate opens before the first burst, driven through 1 kohm
Vgate gsrc 0 PWL(0 0 100p 0 160p {vdd_supply})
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

* selects, stepped between bursts through 1 kohm
* @SELECTS

.option method=trap
* @CONTROL
.end
