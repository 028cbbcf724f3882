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
