* Receive path alone: bench DRAM reads through the channel and pads into dqs_rx, dly_line and rx_dq at the trained codes
* burst.py fills the lines marked @: codes, the DRAM's waveforms, the gate and the receiver reset, the analysis.
* @HEADER
* @NETLIST
* @LEVELS

* supplies
Vvdd VDD 0 {vdd}
Vvddq VDDQ 0 {vddq}

* bench DRAM: 34 ohm drivers with 60 ps edges into 1.0 pF pins, its termination off while it reads
* @DRAM
Xdram_dq dq_pin src_dq 0 en_dq VDDQ 0 dram_pin
Xdram_t dqs_t_pin src_t 0 en_strobe VDDQ 0 dram_pin
Xdram_c dqs_c_pin src_c 0 en_strobe VDDQ 0 dram_pin

* channels and pads
Xchannel_dq dq dq_pin 0 channel
Xchannel_t dqs_t dqs_t_pin 0 channel
Xchannel_c dqs_c dqs_c_pin 0 channel
Xdq_pad dq dq_core VDDQ 0 pad_esd
Xdqs_t_pad dqs_t dqs_t_core VDDQ 0 pad_esd
Xdqs_c_pad dqs_c dqs_c_core VDDQ 0 pad_esd

* our termination as the slice holds each pad's driver during a read: the four pull-up legs on, as one
* instance with m, and the three write-only legs off, their inputs at the predrive's read levels
Vleg_on leg_on 0 {vdd}
Vhalf half 0 {vdd}
* @DRIVER_TRIM
Xterm_dq_on dq_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half leg_on 0 VDD VDDQ 0 pod_leg m=4
Xterm_dq_off dq_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half 0 0 VDD VDDQ 0 pod_leg m=3
Xterm_t_on dqs_t_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half leg_on 0 VDD VDDQ 0 pod_leg m=4
Xterm_t_off dqs_t_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half 0 0 VDD VDDQ 0 pod_leg m=3
Xterm_c_on dqs_c_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half leg_on 0 VDD VDDQ 0 pod_leg m=4
Xterm_c_off dqs_c_core 0 0 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half 0 0 VDD VDDQ 0 pod_leg m=3

* gate and receiver reset, through 50 ohm
* @GATE
Rgate gate_source gate 50
Rrx_rst rx_rst_source rx_rst 50

* strobe receiver at the byte's load, the bias at the trim, the line at the code
Vbias_en bias_en 0 {vdd}
* @LINE_TRIM
Xstrobe_rx dqs_t_core dqs_c_core gate strobe strobe_b VDD VDDQ 0 dqs_rx
Xstrobe_load strobe bias_p bias_n VDD 0 dqs_load
Xdelay_bias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 bias_en VDD 0 dly_bias
* @SELECTS
Xdelay strobe strobe_delayed bias_p bias_n VDD 0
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

* DQ receiver and reference at the code
* @REFERENCE
Xreceiver dq_core vref strobe_delayed rx_rst bias_p q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD 0 rx_dq
Xreference code0 code1 code2 code3 code4 code5 code6 vref VDD VDDQ 0 vref_ladder

* the logic's load on the tree
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Crx_clk rx_clk 0 5f

* KLU: the sparse solver is most of the time per step with three channels
.option klu
* time-step tolerance at twice the default, as the lane runs
.option trtol=14
* @CONTROL
.end
