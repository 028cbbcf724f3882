* slicer offset bench: binary search of DQ against VREF, one decision of the rise slicer a clock
* bench/slicer.py --offset --samples N runs it in a folder holding header.spice, cells.spice and params.spice
.include header.spice
.include cells.spice
.include params.spice

.param cm={incm*vddq}
.param period=1.25n
.param first=1.5n
.param window=0.2n
.param stop={first+(decisions-1)*period+0.9*period}

* supplies
vdd VDD 0 {vdd}

* strobe: 800 MHz CMOS edge of 40 ps through 50 ohm into the clock splitter, one edge before the search
vstrobe strobe_src 0 pulse(0 {vdd} 0.25n 40p 40p 585p {period})
rstrobe strobe_src strobe 50
xsplit strobe clk clkb VDD 0 clk_split

* search: the input under test sits on a 1 pF integrator that starts at zero and, once q has been read after
* decision k, steps by span/2^(k+1), down when q is high and up when q is low
vwindow window_on 0 pulse(0 1 {first+0.75*period+10p} 20p 20p {window-20p} {period})
cstate state 0 1p
bstate 0 state i={1p/window*v(window_on)*span*pow(2,-floor((time-first)/period)-1)*(v(VDD)/2-v(q))/(abs(v(VDD)/2-v(q))+1m)}

* DQ: driver of 34 ohm, 200 fF of pad and ESD
bdq dq_src 0 v={cm}+v(state)
rdq dq_src dq 34
cpad dq 0 200f

* VREF: 1 kohm source with 1 pF of decoupling
vref vref_src 0 {cm}
rvref vref_src vref 1k
cvref vref 0 1p

* rise and fall slicers as in the receiver, each loading a deserialiser input, in the order of the offset
* bench, so that a seed draws the same mismatch in both
xrise dq vref clk q qb VDD 0 slicer
xfall dq vref clkb fall_q fall_qb VDD 0 slicer
xload_rise q 0 VDD load_rise0 load_rise1 VDD 0 des_demux2
xload_fall fall_q 0 VDD load_fall0 load_fall1 VDD 0 des_demux2

.ic v(state)=0
.option method=gear
* a 25 ps cap moves the trip by under 0.2 mV against a 2 ps cap, at a seventh of the time points
.tran 10p {stop} 0 25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata search.txt v(clk) v(q) v(dq) v(vref) v(VDD)
.endc
.end
