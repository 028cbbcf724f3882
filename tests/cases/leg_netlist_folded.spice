* leg search tests: a top cell whose port list xschem folded into comment lines
.subckt pod_leg pad dp_n dn pu_trim0 pu_trim1 pu_trim2
*+ pu_trim3 pu_trim4 pu_trim5
*+ VDD VDDQ VSS
*.iopin pad
rpad pad VSS 1k
.ends
*+ a folded line outside a port list stays a comment
