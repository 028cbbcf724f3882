* Master line testbench: dly_bias at one trim, dly_master on the bench's 800 MHz clock phases
* delay.py fills the lines marked @: trim, selects (stepped between codes) and control.
* @HEADER
* @NETLIST
* @PARAMS

* supplies
VDD VDD 0 {vdd_supply}
VSS VSS 0 0
Ven en 0 {vdd_supply}

* bench clock phases through 100 ohm, 60 ps edges: ck800 rises at 200 ps, ck800q a quarter period later
Vck ck800_src 0 PULSE(0 {vdd_supply} 170p 60p 60p 565p 1250p)
Vckb ck800b_src 0 PULSE({vdd_supply} 0 170p 60p 60p 565p 1250p)
Vckq ck800q_src 0 PULSE(0 {vdd_supply} 482.5p 60p 60p 565p 1250p)
Vckqb ck800qb_src 0 PULSE({vdd_supply} 0 482.5p 60p 60p 565p 1250p)
Rck ck800_src ck800 100
Rckb ck800b_src ck800b 100
Rckq ck800q_src ck800q 100
Rckqb ck800qb_src ck800qb 100

* trim, driven through 1 kohm
* @TRIM
Xbias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 en VDD VSS dly_bias

* @MASTER

* selects, stepped between codes through 1 kohm
* @SELECTS

.option method=trap
* KLU takes the same time points as the default solver in less time
.option klu
* @CONTROL
.end
