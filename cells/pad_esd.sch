v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VDDQ}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pd2nw_05v5_esd area=26 perim=44 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDDQ}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=pad}
T {ESD variant, area 26 (40 inside, x1.54), perim 44: p+ in n-well to VDDQ} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D2 model=diode_pw2nd_05v5_esd area=26 perim=44 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=pad}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=VSS}
T {ESD variant, area 26 (40 inside, x1.54), perim 44: n+ in p-well to VSS} 340 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=C1 m=1 value=130f footprint=1206 device="pad metal load"}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=pad}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 lab=VSS}
T {pad metal load} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m4.sym} 900 0 0 0 {name=R1 W=10 L=20 model=res_generic_m4 mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l7 lab=pad}
C {devices/lab_pin.sym} 900 30 0 1 {name=l8 lab=core}
T {W=10 L=20 metal 4: about 0.1 ohm strap} 940 -20 0 0 0.2 0.2 {}
