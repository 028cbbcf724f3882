* Dapod slice: DQ0 with its DQS strobe, drivers, receivers, reference and pads
* Supplies of the DQ and DQS transmitters and of each receive block are separate ports so that write
* and read energy can be measured block by block; the slice ties nothing together that the chip's grid
* would not. VDDQ feeds the pads' ESD diodes. Supplies come first in the port list, because ngspice
* mapped a supply port wrongly behind a long list of selects.
.subckt slice
+ vdd_dq vddq_dq vdd_dqs vddq_dqs vdd_dqs_rx vdd_dqs_load vdd_bias vdd_line vdd_receiver
+ vdd_reference vddq_reference VDDQ VSS
+ d0 d1 d2 d3 d4 d5 d6 d7 strobe_t0 strobe_t1 strobe_c0 strobe_c1
+ ck200 ck200b ck400 ck400b ck800 ck800b ck800q ck800qb
+ wr_en term4 term2 term1 half
+ pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ gate rx_rst bias_en trim0 trim1 trim2 trim3 trim4 trim5 code0 code1 code2 code3 code4 code5 code6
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
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk
+ dq dqs_t dqs_c zq

* DQ transmitter
Xserial d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b dq_serial vdd_dq VSS ser_tree
Xdq_driver dq_serial wr_en term4 term2 term1 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half dq_core vdd_dq vddq_dq VSS pod_driver
Xdq_pad dq dq_core VDDQ VSS pad_esd

* DQS transmitters, same mux, predrive and legs as DQ
Xstrobe_t_mux strobe_t0 strobe_t1 ck800q ck800qb dqs_t_serial vdd_dqs VSS ser_mux2
Xstrobe_t_driver dqs_t_serial wr_en term4 term2 term1 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half dqs_t_core vdd_dqs vddq_dqs VSS pod_driver
Xdqs_t_pad dqs_t dqs_t_core VDDQ VSS pad_esd
Xstrobe_c_mux strobe_c0 strobe_c1 ck800q ck800qb dqs_c_serial vdd_dqs VSS ser_mux2
Xstrobe_c_driver dqs_c_serial wr_en term4 term2 term1 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half dqs_c_core vdd_dqs vddq_dqs VSS pod_driver
Xdqs_c_pad dqs_c dqs_c_core VDDQ VSS pad_esd

* Strobe receiver at the byte's load
Xstrobe_rx dqs_t_core dqs_c_core gate strobe strobe_b vdd_dqs_rx VDDQ VSS dqs_rx
Xstrobe_load strobe bias_p bias_n vdd_dqs_load VSS dqs_load
Xdelay_bias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 bias_en vdd_bias VSS dly_bias
Xdelay strobe strobe_delayed bias_p bias_n vdd_line VSS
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

* DQ receiver and reference
Xreceiver dq_core vref strobe_delayed rx_rst bias_p q0 q1 q2 q3 q4 q5 q6 q7 rx_clk vdd_receiver VSS rx_dq
Xreference code0 code1 code2 code3 code4 code5 code6 vref vdd_reference vddq_reference VSS vref_ladder

* ZQ pad; the calibration block behind it is not built yet
Xzq_pad zq zq_core VDDQ VSS pad_esd
.ends slice
