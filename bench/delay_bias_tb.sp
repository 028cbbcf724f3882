* Bias testbench: dly_bias alone at every trim, at the nominal supply and 5% below
* delay.py fills the lines marked @: the trim sources and the operating points.
* Each output drives one copy of the delay stage's starving device (dly_stage MNB and MPB) with its drain
* held 0.9 V from its source, so the currents are the bias's alone and not the stage's.
* @HEADER
* @NETLIST
* @PARAMS

* supplies: the cell's own current through Vcell
VDD VDD 0 {vdd_supply}
Vcell VDD VDD_BIAS 0
VSS VSS 0 0
Ven en 0 {vdd_supply}

* @TRIM
Xbias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 en VDD_BIAS VSS dly_bias

* starving devices of one stage
Xstage_n drain_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=160 nf=20
Vdrain_n drain_n 0 0.9
Xstage_p drain_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=40
Vdrain_p drain_p VDD -0.9

.option klu
* @CONTROL
.end
