* Strobe path on a read train: the bench DRAM's strobe through the channels and pads into dqs_rx, the line and rx_dq's clock splitters
* model_flow.py fills the lines marked @: the DRAM's strobe, the gate, the trims, the selects and the analysis.
* @HEADER
* @NETLIST
* @LEVELS

* supplies
Vvdd VDD 0 {vdd}
Vvddq VDDQ 0 {vddq}

* bench DRAM: 34 ohm strobe drivers with 60 ps edges into 1.0 pF pins, its termination off while it reads
* @DRAM
Xdram_t dqs_t_pin src_t 0 en_strobe VDDQ 0 dram_pin
Xdram_c dqs_c_pin src_c 0 en_strobe VDDQ 0 dram_pin

* channels and pads
Xchannel_t dqs_t dqs_t_pin 0 channel
Xchannel_c dqs_c dqs_c_pin 0 channel
Xdqs_t_pad dqs_t dqs_t_core VDDQ 0 pad_esd
Xdqs_c_pad dqs_c dqs_c_core VDDQ 0 pad_esd

* our termination as the slice holds each strobe pad's driver during a read: four pull-up legs on, as one
* instance with m, and the three write-only legs off
Vleg_on leg_on 0 {vdd}
Vhalf half 0 {vdd}
* @DRIVER_TRIM
Xterm_t_on dqs_t_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 half leg_on 0 VDD VDDQ 0 pod_leg m=4
Xterm_t_off dqs_t_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 half 0 0 VDD VDDQ 0 pod_leg m=3
Xterm_c_on dqs_c_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 half leg_on 0 VDD VDDQ 0 pod_leg m=4
Xterm_c_off dqs_c_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 half 0 0 VDD VDDQ 0 pod_leg m=3

* gate through 50 ohm
* @GATE
Rgate gate_source gate 50

* strobe receiver at the byte's load, the bias at the trim, the line at the code
Vbias_en bias_en 0 {vdd}
* @LINE_TRIM
Xstrobe_rx dqs_t_core dqs_c_core gate strobe strobe_b VDD VDDQ 0 dqs_rx
Xstrobe_load strobe bias_p bias_n VDD 0 dqs_load
Xdelay_bias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 bias_en VDD 0 dly_bias
* @SELECTS
Xdelay strobe out bias_p bias_n VDD 0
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

* rx_dq's two clock splitters on the line's output, each clock output loaded as by two slicers or the
* deserialiser's first stage (estimated 30 fF), and the divider input on strobe_b, as the delay bench loads them
Xsplit_slicer out sclk sclkb VDD 0 clk_split
Xsplit_tree out tclk tclkb VDD 0 clk_split
Csclk sclk 0 30f
Csclkb sclkb 0 30f
Ctclk tclk 0 30f
Ctclkb tclkb 0 30f
XMbp clkbn strobe_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMbn clkbn strobe_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.option klu
* time-step tolerance at twice the default, as the lane runs (note Model bench cost)
.option trtol=14
* @CONTROL
.end
