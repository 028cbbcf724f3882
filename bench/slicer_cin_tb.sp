* slicer input capacitance: 100 MHz small signal at inp, clk low (precharge) and clk high (decided)
* bench/slicer.py --capacitance runs it in a folder holding header.spice, cells.spice and params.spice
.include header.spice
.include cells.spice
.include params.spice

.param cm={incm*vddq}

vdd VDD 0 {vdd}
vclk clk 0 0
vinp inp 0 dc {cm+od} ac 1
vinn inn 0 {cm}
xdut inp inn clk q qb VDD 0 slicer
cq q 0 2f
cqb qb 0 2f

* With clk high the latch must hold a decision (params.spice may steer the latch's own nodes)
.nodeset v(q)={vdd} v(qb)=0

.control
set num_threads=1
op
let supply = v(VDD)
print supply
set supply_value = "$&supply"
ac lin 1 100meg 100meg
let cin_low = -imag(i(vinp)) / (2 * pi * 100e6)
print cin_low
alter @vclk[dc] = $supply_value
op
let decision_swing = abs(v(q) - v(qb))
print decision_swing
ac lin 1 100meg 100meg
let cin_high = -imag(i(vinp)) / (2 * pi * 100e6)
print cin_high
.endc
.end
