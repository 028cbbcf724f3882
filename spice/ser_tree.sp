* ser_tree: 8:4:2:1 latch-mux tree, d0 leaves first
.subckt ser_tree d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b q VDD VSS

* 8:4 on ck200
xmux8a d0 d4 ck200 ck200b s04 VDD VSS ser_mux2
xmux8b d2 d6 ck200 ck200b s26 VDD VSS ser_mux2
xmux8c d1 d5 ck200 ck200b s15 VDD VSS ser_mux2
xmux8d d3 d7 ck200 ck200b s37 VDD VSS ser_mux2

* 4:2 on ck400
xmux4a s04 s26 ck400 ck400b even VDD VSS ser_mux2
xmux4b s15 s37 ck400 ck400b odd VDD VSS ser_mux2

* 2:1 on ck800
xmux2 even odd ck800 ck800b q VDD VSS ser_mux2
.ends ser_tree
