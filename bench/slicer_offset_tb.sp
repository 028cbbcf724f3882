* slicer offset bench: DQ ramped up and down through VREF, one decision a clock
* bench/slicer.py --offset runs it in a folder holding header.spice, cells.spice and params.spice
.include header.spice
.include cells.spice
.include params.spice

.param cm={incm*vddq}
.param period=1.25n
.param ramp_start=2.5n
.param ramp_end={ramp_start+cycles*period}
.param ramp_back={ramp_end+cycles*period}

* supplies
vdd VDD 0 {vdd}

* strobe: 800 MHz CMOS edge of 40 ps through 50 ohm into the clock splitter
vstrobe strobe_src 0 pulse(0 {vdd} 1n 40p 40p 585p {period})
rstrobe strobe_src strobe 50
xsplit strobe clk clkb VDD 0 clk_split

* DQ: driver of 34 ohm, 200 fF of pad and ESD
* two clocks at -span set q low, then a ramp to +span and back, each over the given number of clocks
vdq dq_src 0 pwl(0 {cm-span} {ramp_start} {cm-span} {ramp_end} {cm+span} {ramp_back} {cm-span})
rdq dq_src dq 34
cpad dq 0 200f

* VREF: 1 kohm source with 1 pF of decoupling
vref vref_src 0 {cm}
rvref vref_src vref 1k
cvref vref 0 1p

* rise and fall slicers as in the receiver, each loading a deserialiser input
xrise dq vref clk q qb VDD 0 slicer
xfall dq vref clkb fall_q fall_qb VDD 0 slicer
xload_rise q 0 VDD load_rise0 load_rise1 VDD 0 des_demux2
xload_fall fall_q 0 VDD load_fall0 load_fall1 VDD 0 des_demux2

.option method=gear
.tran 2p {ramp_back+0.5n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata offset.txt v(clk) v(q) v(dq) v(vref) v(VDD)
.endc
.end
