* One channel line: 150 mm of 40 ohm FR4 stripline, two vias, a connector and an 8 mm open stub

* Line section of a given length in mm, made of two LC cells of half the length
* and one group of loss branches. With the branches below, lext and cline (the
* total at 1 GHz) give 40 ohm and 6.836 ps/mm (relative permittivity 4.2) at
* 800 MHz. rdc is a 0.22 mm by 18 um copper trace.
.subckt channel_section a b VSS params: length=3
.param lext = {0.2430n*length}
.param cline = {0.1706p*length}
.param rdc = {4.4m*length}

* Skin resistance at 1 GHz, in ohm/mm. It is set so that the whole channel
* loses 3.0 dB at 800 MHz. That is about six times the value for smooth
* copper of this cross-section, so it also stands for roughness and for the
* losses of parts not modelled on their own.
.param rskin = 0.1665

* Skin branches: parallel R-L pairs with poles one decade apart, weighted
* ln(10)/2.221 so that their sum is within 13% of rskin*sqrt(f/1GHz) from
* 100 MHz to 8 GHz
.param wskin = {2.302585/2.221441*rskin*length}
.param rs1 = {wskin*sqrt(0.01)}
.param rs2 = {wskin*sqrt(0.1)}
.param rs3 = {wskin*sqrt(1)}
.param rs4 = {wskin*sqrt(10)}
.param rs5 = {wskin*sqrt(100)}

* Dielectric branches: series R-C pairs with poles one decade apart give a
* loss tangent of 0.018 to 0.021 from 50 MHz to 20 GHz (wideband Debye model)
.param tandelta = 0.02
.param cdebye = {tandelta*cline*2.302585/1.570796}
.param twopi = 6.283185307

* Capacitance that stays at high frequency, so that the total is cline at 1 GHz
.param chigh = {cline - cdebye*(1/(1+1e4) + 1/(1+1e2) + 1/(1+1) + 1/(1+1e-2) + 1/(1+1e-4))}

* series path
L1 a n1 {lext/4}
Rdc n1 s0 {rdc}
Rs1 s0 s1 {rs1}
Ls1 s0 s1 {rs1/(twopi*10meg)}
Rs2 s1 s2 {rs2}
Ls2 s1 s2 {rs2/(twopi*100meg)}
Rs3 s2 s3 {rs3}
Ls3 s2 s3 {rs3/(twopi*1g)}
Rs4 s3 s4 {rs4}
Ls4 s3 s4 {rs4/(twopi*10g)}
Rs5 s4 s5 {rs5}
Ls5 s4 s5 {rs5/(twopi*100g)}
L2 s5 n2 {lext/2}
L3 n2 b {lext/4}

* shunt path
C1 n1 VSS {chigh/2}
C2 n2 VSS {chigh/2}
Cd1 n2 d1 {cdebye}
Rd1 d1 VSS {1/(twopi*10meg*cdebye)}
Cd2 n2 d2 {cdebye}
Rd2 d2 VSS {1/(twopi*100meg*cdebye)}
Cd3 n2 d3 {cdebye}
Rd3 d3 VSS {1/(twopi*1g*cdebye)}
Cd4 n2 d4 {cdebye}
Rd4 d4 VSS {1/(twopi*10g*cdebye)}
Cd5 n2 d5 {cdebye}
Rd5 d5 VSS {1/(twopi*100g*cdebye)}
.ends channel_section

* 6 mm of line
.subckt channel_line6 a b VSS
X1 a m VSS channel_section length=3
X2 m b VSS channel_section length=3
.ends channel_line6

* Signal via: 0.5 nH and 0.4 pF as a T (35 ohm, 14 ps)
.subckt channel_via a b VSS
L1 a m 0.25n
C1 m VSS 0.4p
L2 m b 0.25n
.ends channel_via

* Connector: 1.0 nH and 0.5 pF as a T (45 ohm, 22 ps)
.subckt channel_connector a b VSS
L1 a m 0.5n
C1 m VSS 0.5p
L2 m b 0.5n
.ends channel_connector

* near: controller ball, far: DRAM ball; neither pin load is included
.subckt channel near far VSS
Xvia1 near board0 VSS channel_via

* 66 mm on the controller board
Xboard1 board0 board1 VSS channel_line6
Xboard2 board1 board2 VSS channel_line6
Xboard3 board2 board3 VSS channel_line6
Xboard4 board3 board4 VSS channel_line6
Xboard5 board4 board5 VSS channel_line6
Xboard6 board5 board6 VSS channel_line6
Xboard7 board6 board7 VSS channel_line6
Xboard8 board7 board8 VSS channel_line6
Xboard9 board8 board9 VSS channel_line6
Xboard10 board9 board10 VSS channel_line6
Xboard11 board10 board11 VSS channel_line6

Xconnector board11 module0 VSS channel_connector

* 72 mm on the module
Xmodule1 module0 module1 VSS channel_line6
Xmodule2 module1 module2 VSS channel_line6
Xmodule3 module2 module3 VSS channel_line6
Xmodule4 module3 module4 VSS channel_line6
Xmodule5 module4 module5 VSS channel_line6
Xmodule6 module5 module6 VSS channel_line6
Xmodule7 module6 module7 VSS channel_line6
Xmodule8 module7 module8 VSS channel_line6
Xmodule9 module8 module9 VSS channel_line6
Xmodule10 module9 module10 VSS channel_line6
Xmodule11 module10 module11 VSS channel_line6
Xmodule12 module11 module12 VSS channel_line6

Xvia2 module12 branch0 VSS channel_via

* 6 mm to the stub, 8 mm open stub, 6 mm to the DRAM
Xbranch branch0 tee VSS channel_line6
Xstub1 tee stub1 VSS channel_section length={8/3}
Xstub2 stub1 stub2 VSS channel_section length={8/3}
Xstub3 stub2 stub3 VSS channel_section length={8/3}
Xdram tee far VSS channel_line6
.ends channel
