* slicer resolution bench: 20 mV overdrive of each sign at one common mode
* bench/slicer.py runs it in a folder holding header.spice, cells.spice and params.spice
.include header.spice
.include cells.spice
.include params.spice

.param cm={incm*vddq}
.param half={vdd/2}

* supplies
vdd VDD 0 {vdd}

* strobe: 800 MHz CMOS edge of 40 ps through 50 ohm into the clock splitter
vstrobe strobe_src 0 pulse(0 {vdd} 1n 40p 40p 585p 1.25n)
rstrobe strobe_src strobe 50
xsplit strobe clk clkb VDD 0 clk_split

* DQ: driver of 34 ohm, 200 fF of pad and ESD
* cycles at 1.0 and 2.25 ns set q low, 3.5 ns resolves +od, 4.75 ns resolves -od
vdq dq_src 0 pwl(0 {cm-od} 3.0n {cm-od} 3.06n {cm+od} 4.25n {cm+od} 4.31n {cm-od})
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
.tran 1p 5.8n

* positive overdrive: q rises after the 3.5 ns edge
.meas tran clk_pos when v(clk)={half} rise=1 td=3.3n
.meas tran q_pos when v(q)={half} rise=1 td=3.3n
.meas tran qb_pos when v(qb)={half} fall=1 td=3.3n
* negative overdrive: q falls after the 4.75 ns edge
.meas tran clk_neg when v(clk)={half} rise=1 td=4.55n
.meas tran q_neg when v(q)={half} fall=1 td=4.55n
.meas tran qb_neg when v(qb)={half} rise=1 td=4.55n
* state before each edge and at the end
.meas tran q_before_pos find v(q) at=3.45n
.meas tran q_before_neg find v(q) at=4.7n
.meas tran q_end find v(q) at=5.8n
* supply, clock skew and kickback
.meas tran supply find v(VDD) at=1n
.meas tran clk_fall when v(clk)={half} fall=1 td=2.6n
.meas tran clkb_rise when v(clkb)={half} rise=1 td=2.6n
.meas tran clkb_fall when v(clkb)={half} fall=1 td=3.3n
.meas tran vref_max max v(vref) from=0.5n to=5.8n
.meas tran vref_min min v(vref) from=0.5n to=5.8n

.control
set num_threads=1
.endc
.end
