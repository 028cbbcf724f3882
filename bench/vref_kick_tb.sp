* vref ladder: kickback from two slicer input stages at code 36
* Run from the run folder, which holds the three included files.
.include vref_header.spice
.include vref_cells.spice
.include vref_params.spice

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* code 36 (bits 2 and 5), about 68% of VDDQ, through 50 ohm
vc2 drive2 0 {vdd}
vc5 drive5 0 {vdd}
rc0 0 code0 50
rc1 0 code1 50
rc2 drive2 code2 50
rc3 0 code3 50
rc4 0 code4 50
rc5 drive5 code5 50
rc6 0 code6 50

xladder code0 code1 code2 code3 code4 code5 code6 vref vdd vddq 0 vref_ladder

* StrongARM front end of kit devices: input pair, tail, precharge and cross-coupled pair.
* The input device is sized for the slicer's 15 fF input.
.subckt front inp inn clk vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1 d1 inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 d2 inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 o1 o2 d1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 o2 o1 d2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 o2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 d1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 d2 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* 800 MHz strobe phases through CMOS buffers, 40 ps source edges
vclk clksource 0 pulse(0 {vdd} 2n 40p 40p 585p 1250p)
xb1p clkb clksource vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1n clkb clksource 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DQ at full read swing, 0101 at 1.6 Gb/s through 50 ohm
vdq dqsource 0 pulse({0.36*vddq} {vddq} 2.3n 50p 50p 575p 1250p)
rdq dqsource dq 50

* rise and fall slicers
xrise vref dq clk vdd 0 front
xfall vref dq clkb vdd 0 front

.option method=gear
.tran 10p 5n
.control
set num_threads=1
option klu
set wr_singlescale
run
wrdata vref_kick.txt v(vref)
.endc
.end
