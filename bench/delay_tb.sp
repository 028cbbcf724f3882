* Strobe path delay testbench: POD strobe bursts into dqs_rx at its byte load, dly_bias at its trim,
* dly_line, and the two clock splitters of rx_dq on the line's output with the slice's loads
* delay.py fills the lines marked @: one burst of four strobe edges per code, selects stepped between
* bursts, or one read train at one code.
* dqs_rx, the line with its bias, and the clock splitters have their own supplies, so that the bench can
* step each alone.
* @HEADER
* @NETLIST
* @PARAMS

* supplies
Vvdd_rx VDD_RX 0 {vdd_rx}
Vvdd_line VDD_LINE 0 {vdd_line}
Vvdd_split VDD_SPLIT 0 {vdd_split}
VDDQ VDDQ 0 {vddq_supply}
VSS VSS 0 0
Ven en 0 {vdd_line}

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
Vgate gsrc 0 PWL(0 0 100p 0 160p {vdd_rx})
Rgate gsrc gate 1k

Xrx dqs_t dqs_c gate clk clkb VDD_RX VDDQ VSS dqs_rx
Xload clk bias_p bias_n VDD_LINE VSS dqs_load
* trim, driven through 1 kohm
* @TRIM
Xbias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 en VDD_LINE VSS dly_bias
* @LINE

* next stages: rx_dq's two clock splitters on out. The slicer splitter clocks the rise slicer from sclk
* and the fall slicer from sclkb, each a slicer cell deciding a fixed input. The tree splitter's tclkb
* clocks des_tree's half-rate div2, whose clock input is one 0.84/0.42 inverter, drawn here; tclk clocks
* the tree's quiet detector, whose switch (pfet 0.84) and clearing device (nfet 2) are drawn here as an
* inverter; dqs_rx's clkb has nothing on it in the slice.
Xsplit_slicer out sclk sclkb VDD_SPLIT VSS clk_split
Xsplit_tree out tclk tclkb VDD_SPLIT VSS clk_split
Vdq_load dq_load 0 {0.8 * vddq_supply}
Vvref_load vref_load 0 {0.7 * vddq_supply}
Xslicer_rise dq_load vref_load sclk rise_q rise_qb VDD_SPLIT VSS slicer
Xslicer_fall dq_load vref_load sclkb fall_q fall_qb VDD_SPLIT VSS slicer
XMdivp divck tclkb VDD_SPLIT VDD_SPLIT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMdivn divck tclkb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMquietp quiet tclk VDD_SPLIT VDD_SPLIT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMquietn quiet tclk VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* selects, stepped between bursts through 1 kohm
* @SELECTS

.option method=trap
* KLU takes the same time points as the default solver in less time
.option klu
* @CONTROL
.end
