* vref ladder: settling after a code step from 0 to 73 and back
* Run from the run folder, which holds the three included files.
.include vref_header.spice
.include vref_cells.spice
.include vref_params.spice

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* code 73 (bits 0, 3 and 6) from 2 ns to 102 ns, 50 ps edges, 50 ohm drivers
vc0 drive0 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0)
vc3 drive3 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0)
vc6 drive6 0 pwl(0 0 2n 0 2.05n {vdd} 102n {vdd} 102.05n 0)
vc1 drive1 0 0
vc2 drive2 0 0
vc4 drive4 0 0
vc5 drive5 0 0
rc0 drive0 code0 50
rc1 drive1 code1 50
rc2 drive2 code2 50
rc3 drive3 code3 50
rc4 drive4 code4 50
rc5 drive5 code5 50
rc6 drive6 code6 50

xladder code0 code1 code2 code3 code4 code5 code6 vref vdd vddq 0 vref_ladder

* two slicer inputs
cslicer1 vref 0 15f
cslicer2 vref 0 15f

.option method=gear
.tran 0.3n 202n
.control
set num_threads=1
option klu
set wr_singlescale
run
wrdata vref_settle.txt v(vref)
.endc
.end
