* Strobe delay line: eight dly_stage, 160 switched units in thermometer order
* Unit n sits in stage (n mod 8) at position (n div 8), so a code adds load to the stages in turn.
* The bias and supply ports come before the selects: ngspice loses track of subcircuit ports past
* about the hundredth, and a lost VDD port is then replaced by the header's vdd parameter.
.subckt dly_line in out bias_p bias_n VDD VSS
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
Xstage0 in tap1
+ sel0 sel8 sel16 sel24 sel32 sel40 sel48 sel56 sel64 sel72
+ sel80 sel88 sel96 sel104 sel112 sel120 sel128 sel136 sel144 sel152
+ bias_p bias_n VDD VSS dly_stage
Xstage1 tap1 tap2
+ sel1 sel9 sel17 sel25 sel33 sel41 sel49 sel57 sel65 sel73
+ sel81 sel89 sel97 sel105 sel113 sel121 sel129 sel137 sel145 sel153
+ bias_p bias_n VDD VSS dly_stage
Xstage2 tap2 tap3
+ sel2 sel10 sel18 sel26 sel34 sel42 sel50 sel58 sel66 sel74
+ sel82 sel90 sel98 sel106 sel114 sel122 sel130 sel138 sel146 sel154
+ bias_p bias_n VDD VSS dly_stage
Xstage3 tap3 tap4
+ sel3 sel11 sel19 sel27 sel35 sel43 sel51 sel59 sel67 sel75
+ sel83 sel91 sel99 sel107 sel115 sel123 sel131 sel139 sel147 sel155
+ bias_p bias_n VDD VSS dly_stage
Xstage4 tap4 tap5
+ sel4 sel12 sel20 sel28 sel36 sel44 sel52 sel60 sel68 sel76
+ sel84 sel92 sel100 sel108 sel116 sel124 sel132 sel140 sel148 sel156
+ bias_p bias_n VDD VSS dly_stage
Xstage5 tap5 tap6
+ sel5 sel13 sel21 sel29 sel37 sel45 sel53 sel61 sel69 sel77
+ sel85 sel93 sel101 sel109 sel117 sel125 sel133 sel141 sel149 sel157
+ bias_p bias_n VDD VSS dly_stage
Xstage6 tap6 tap7
+ sel6 sel14 sel22 sel30 sel38 sel46 sel54 sel62 sel70 sel78
+ sel86 sel94 sel102 sel110 sel118 sel126 sel134 sel142 sel150 sel158
+ bias_p bias_n VDD VSS dly_stage
Xstage7 tap7 out
+ sel7 sel15 sel23 sel31 sel39 sel47 sel55 sel63 sel71 sel79
+ sel87 sel95 sel103 sel111 sel119 sel127 sel135 sel143 sel151 sel159
+ bias_p bias_n VDD VSS dly_stage
* wire load between stages
Cwire1 tap1 VSS 3f
Cwire2 tap2 VSS 3f
Cwire3 tap3 VSS 3f
Cwire4 tap4 VSS 3f
Cwire5 tap5 VSS 3f
Cwire6 tap6 VSS 3f
Cwire7 tap7 VSS 3f
.ends dly_line
