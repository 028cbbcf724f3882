# Device count of the POD leg and ngspice set-up time

The first pod_leg had 174 devices. A DC run of one pod_driver (seven legs) spent 44 s in ngspice's subcircuit and parameter expansion before the operating point, and bench/leg_search.py timed out. A run with only nfet_01v8 instances shows that the expansion grows with the square of the device count with the SKY130 models of tools/corner_header.py: 300, 600 and 1200 instances take 1.8, 10.9 and 40 s.

The leg was cut to 118 instances. The enables are now folded into two shared gates (NOR2 of dp_n and not pu_en, NAND2 of dn and pd_en), and each trim finger has one NAND2 (pull-up) and one NOR2 with a trim inverter (pull-down), so no static AND gates remain. One pod_driver now costs about 20 s of set-up, and leg_search takes about 25 s at a corner. A lane with three drivers still pays this set-up once per run.
