* ZQ calibration testbench: zq_cal on the ZQ pad against the 240 ohm bench resistor, and one pod_driver
* zq.py fills the lines marked @. The calibration run puts zq_fsm (Icarus through d_cosim) in charge of
* zq_cal; the driver run holds the found codes and adds the driver. Both runs place pad and zq_cal first,
* so that a mismatch sample draws the same replica and comparator devices in both.
* @HEADER
* @NETLIST
* @LEVELS
* @PARAMS

* supplies
VDD VDD 0 {vdd_supply}
VDDQ VDDQ 0 {vddq_supply}
VSS VSS 0 0

* ZQ pad and the bench resistor
Xpad zq_pad zq VDDQ VSS pad_esd
* @RESISTOR
Xcal zq clk_comp sense_pd half pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 comp VDD VDDQ VSS zq_cal
Ccomp comp VSS 5f

* logic outputs reach the analog blocks through 1 kohm
Rsense sense_pd_src sense_pd 1k
Rhalf half_src half 1k
Rpu0 pu0_src pu0 1k
Rpu1 pu1_src pu1 1k
Rpu2 pu2_src pu2 1k
Rpu3 pu3_src pu3 1k
Rpu4 pu4_src pu4 1k
Rpu5 pu5_src pu5 1k
Rpd0 pd0_src pd0 1k
Rpd1 pd1_src pd1 1k
Rpd2 pd2_src pd2 1k
Rpd3 pd3_src pd3 1k
Rpd4 pd4_src pd4 1k
Rpd5 pd5_src pd5 1k
Rclk clk_comp_src clk_comp 1k

* @LOGIC

* @DRIVER

* @CONTROL
.end
