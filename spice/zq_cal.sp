* zq_cal: pull-up and pull-down replica legs, VDDQ/2 divider, sense selection and zq_comp
.subckt zq_cal zq clk sense_pd half pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 comp VDD VDDQ VSS

* pull-up replica against the resistor on the ZQ pad, half-step finger from the search
xpu_res zq VSS VSS pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 half VDD VSS VDD VDDQ VSS pod_leg

* second pull-up replica at the found code, no half step, against the pull-down replica
xpu_mid mid VSS VSS pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 VSS VDD VSS VDD VDDQ VSS pod_leg
xpd_mid mid VDD VDD pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5
+ pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5 half VSS VDD VDD VDDQ VSS pod_leg

* VDDQ/2: equal res_high_po of 285 um2 each put 0.5 mV (1 sigma) of mismatch on ref;
* about 11.5 kohm each, 52 uA from VDDQ
xdiv_top VDDQ ref VSS sky130_fd_pr__res_high_po W=2.85 L=100 mult=1 m=1
xdiv_bottom ref VSS VSS sky130_fd_pr__res_high_po W=2.85 L=100 mult=1 m=1
* decap holds ref against supply and comparator coupling
xdecap ref VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* sense selection: the ZQ pad while sense_pd is low, the replica midpoint while it is high.
* The nfet passes the 0.6 V threshold region, the pfet a pad pulled near VDDQ; W=2 charges the
* comparator's large input pair in a few ns.
xsel_inv_p sense_pd_b sense_pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xsel_inv_n sense_pd_b sense_pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xsel_zq_n zq sense_pd_b sense VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsel_zq_p zq sense_pd sense VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsel_mid_n mid sense_pd sense VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsel_mid_p mid sense_pd_b sense VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* clk is the logic's clk divided by eight: zq_fsm reads one decision in eight cycles
xcomp sense ref clk comp VDD VSS zq_comp

* wire loads
cw_mid mid VSS 20f
cw_sense sense VSS 10f
cw_ref ref VSS 10f
.ends zq_cal
