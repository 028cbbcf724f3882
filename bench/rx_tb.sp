* receive path at 1.6 Gb/s: 64 bits of PRBS7 through rx_dq, words checked at rx_clk rising
* run in a folder holding header.spice, cells.spice (build/cells), levels.spice (spice/des_tree.sp, spice/rx_dq.sp) and params.spice
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* params.spice sets vddq, lo and hi (DQ levels), vref, and tsplit (strobe to slicer clock, from the slicer bench)
.param ui=625p
.param ramp=60p
* strobe source edge placed so the slicer clock rises in the middle of bit 0
.param tstrobe=2.5n
.param t0={tstrobe+tsplit-ui/2}

* supplies
vdd VDD 0 {vdd}

* reset released while the strobe is idle low
vrst rst_src 0 pwl(0 {vdd} 1.6n {vdd} 1.64n 0)
rrst rst_src rst 50

* strobe: 36 cycles of 800 MHz with 40 ps edges through 50 ohm, then idle low
vstrobe strobe_src 0 pulse(0 {vdd} {tstrobe-20p} 40p 40p 585p 1.25n 36)
rstrobe strobe_src strobe 50

* DQ: 34 ohm driver, 60 ps edges, 200 fF of pad and ESD
* 64 bits: seven ones, then the first 57 bits of PRBS7 from seed 0x7F (x^7 + x^6 + 1); idle high before and after
vdq dq_src 0 pwl(0 {hi}
+ {t0+7*ui-ramp/2} {hi} {t0+7*ui+ramp/2} {lo}
+ {t0+13*ui-ramp/2} {lo} {t0+13*ui+ramp/2} {hi}
+ {t0+14*ui-ramp/2} {hi} {t0+14*ui+ramp/2} {lo}
+ {t0+19*ui-ramp/2} {lo} {t0+19*ui+ramp/2} {hi}
+ {t0+21*ui-ramp/2} {hi} {t0+21*ui+ramp/2} {lo}
+ {t0+25*ui-ramp/2} {lo} {t0+25*ui+ramp/2} {hi}
+ {t0+26*ui-ramp/2} {hi} {t0+26*ui+ramp/2} {lo}
+ {t0+27*ui-ramp/2} {lo} {t0+27*ui+ramp/2} {hi}
+ {t0+28*ui-ramp/2} {hi} {t0+28*ui+ramp/2} {lo}
+ {t0+31*ui-ramp/2} {lo} {t0+31*ui+ramp/2} {hi}
+ {t0+35*ui-ramp/2} {hi} {t0+35*ui+ramp/2} {lo}
+ {t0+37*ui-ramp/2} {lo} {t0+37*ui+ramp/2} {hi}
+ {t0+38*ui-ramp/2} {hi} {t0+38*ui+ramp/2} {lo}
+ {t0+41*ui-ramp/2} {lo} {t0+41*ui+ramp/2} {hi}
+ {t0+42*ui-ramp/2} {hi} {t0+42*ui+ramp/2} {lo}
+ {t0+43*ui-ramp/2} {lo} {t0+43*ui+ramp/2} {hi}
+ {t0+45*ui-ramp/2} {hi} {t0+45*ui+ramp/2} {lo}
+ {t0+47*ui-ramp/2} {lo} {t0+47*ui+ramp/2} {hi}
+ {t0+50*ui-ramp/2} {hi} {t0+50*ui+ramp/2} {lo}
+ {t0+51*ui-ramp/2} {lo} {t0+51*ui+ramp/2} {hi}
+ {t0+52*ui-ramp/2} {hi} {t0+52*ui+ramp/2} {lo}
+ {t0+53*ui-ramp/2} {lo} {t0+53*ui+ramp/2} {hi}
+ {t0+54*ui-ramp/2} {hi} {t0+54*ui+ramp/2} {lo}
+ {t0+56*ui-ramp/2} {lo} {t0+56*ui+ramp/2} {hi}
+ {t0+61*ui-ramp/2} {hi} {t0+61*ui+ramp/2} {lo}
+ {t0+62*ui-ramp/2} {lo} {t0+62*ui+ramp/2} {hi}
+ {t0+63*ui-ramp/2} {hi} {t0+63*ui+ramp/2} {lo}
+ {t0+64*ui-ramp/2} {lo} {t0+64*ui+ramp/2} {hi})
rdq dq_src dq 34
cpad dq 0 200f

* VREF: 1 kohm source with 1 pF of decoupling
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 1p

xrx dq vref strobe rst q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD 0 rx_dq
* logic load on the outputs
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
crx rx_clk 0 10f

.option method=gear
.tran 2p 48.5n

.control
set num_threads=1
run
* expected bits, q0 first, eight words
compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let half = v(vdd)[0] / 2
let errors = 0
let checked = 0
let word = 1
while word <= 8
  let rise = word + 1
  meas tran capture when v(rx_clk)=$&half rise=$&rise td=1.7n
  let bit = 0
  let value = 0
  while bit <= 7
    let index = 8 * (word - 1) + bit
    meas tran level find v(q$&bit) at=$&capture
    let got = level gt half
    let value = value + got * 2^bit
    let errors = errors + abs(got - expected[index])
    let checked = checked + 1
    let bit = bit + 1
  end
  echo word $&word at $&capture s = $&value
  let word = word + 1
end
echo bits_checked = $&checked
echo bit_errors = $&errors
.endc
.end
