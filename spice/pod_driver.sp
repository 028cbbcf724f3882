* pod_driver: predrive and seven 240 ohm POD legs
.subckt pod_driver din wr_en term4 term2 term1 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half pad VDD VDDQ VSS

xpredrive din wr_en term4 term2 term1 dx pu_en_a pu_en_b pu_en_c VDD VSS predrive

* dx drives both halves of every leg; pull-downs are enabled only while writing
* Legs that share their enables are one instance with m: seven legs cost the simulator four
xleg_a pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half pu_en_a wr_en VDD VDDQ VSS pod_leg
xleg_b pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half pu_en_b wr_en VDD VDDQ VSS pod_leg
xleg_c pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half pu_en_c wr_en VDD VDDQ VSS pod_leg m=2
xleg_w pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half wr_en wr_en VDD VDDQ VSS pod_leg m=3
.ends pod_driver

* Views of pod_driver for runs whose enables hold one setting throughout. Legs whose inputs are equal for
* the whole run are one instance with m, which cuts a write or read run's analysis time by about a third
* (doc/notes/lane-driver-views.md); pod_driver itself stays the block.

* writing: every leg drives dx; its pull-up enable is wr_en, which the predrive's enables follow while writing
.subckt pod_driver_write din wr_en term4 term2 term1 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half pad VDD VDDQ VSS
xpredrive din wr_en term4 term2 term1 dx pu_en_a pu_en_b pu_en_c VDD VSS predrive
xleg pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half wr_en wr_en VDD VDDQ VSS pod_leg m=7
.ends pod_driver_write

* reading with term4 (60 ohm): the four terminating legs pull up, the three write-only legs rest
.subckt pod_driver_term4 din wr_en term4 term2 term1 pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5
+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5 half pad VDD VDDQ VSS
xpredrive din wr_en term4 term2 term1 dx pu_en_a pu_en_b pu_en_c VDD VSS predrive
xleg_t pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half pu_en_a wr_en VDD VDDQ VSS pod_leg m=4
xleg_w pad dx dx pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5 pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5
+ half wr_en wr_en VDD VDDQ VSS pod_leg m=3
.ends pod_driver_term4
