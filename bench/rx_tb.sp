* receive path at 1.6 Gb/s: a read train of 64 bits of PRBS7 through rx_dq and a 16-bit read one idle clk cycle after it, each behind its two-clock preamble's toggle and stopped at its postamble, every word checked at rx_clk rising
* run in a folder holding header.spice, cells.spice (build/cells), levels.spice (spice/des_tree.sp, spice/rx_dq.sp) and params.spice; bench/burst.py --tree does so
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* params.spice sets vddq, lo and hi (DQ levels), vref, tsplit (strobe to slicer clock, from the slicer bench)
* and trim0..trim5 (dly_bias's trim bits at the corner's lock)
.param ui=625p
.param ramp=60p
* strobe rising edge of bit 0; the slicer clock rises in the middle of bit 0
.param tstrobe=4n
.param t0={tstrobe+tsplit-ui/2}
.param cycles=32
* the second read's bit 0 one idle clk cycle (10 ns) after the first read's 64 bits: its toggle rises
* 9.375 ns after the first read's last falling edge
.param second={tstrobe+80*ui}
.param cycles2=8

* supplies
vdd VDD 0 {vdd}

* reset held while the gate is shut: released in the first preamble's quiet clock, held low through the
* gap as the gate stays open, raised again after the second read's postamble
vrst rst_src 0 pwl(0 {vdd} {tstrobe-3*ui-20p} {vdd} {tstrobe-3*ui+20p} 0
+ {second+2*cycles2*ui+4n-20p} 0 {second+2*cycles2*ui+4n+20p} {vdd})
rrst rst_src rst 50

* the lines' starving bias at the corner's lock, which times the tree's divider preset
ven bias_en 0 {vdd}
vtrim0 trim0 0 {trim0*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim3 trim3 0 {trim3*vdd}
vtrim4 trim4 0 {trim4*vdd}
vtrim5 trim5 0 {trim5*vdd}
xbias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 bias_en VDD 0 dly_bias

* strobe as dqs_rx and the line give it: idle low, the preamble's toggle (rise 2 UI and fall 1 UI before
* bit 0's rising edge), 32 cycles of 800 MHz, then low from the last falling edge on (the postamble, then
* the released strobe read as low); the second read the same with 8 cycles; 40 ps edges through 50 ohm
vstrobe strobe_src strobe_mid pulse(0 {vdd} {tstrobe-2*ui-20p} 40p 40p 585p 1.25n {cycles+1})
vstrobe2 strobe_mid 0 pulse(0 {vdd} {second-2*ui-20p} 40p 40p 585p 1.25n {cycles2+1})
rstrobe strobe_src strobe 50

* DQ: 34 ohm driver, 60 ps edges, 200 fF of pad and ESD
* 64 bits of PRBS7 from seed 0x7F (x^7 + x^6 + 1), then its next 16 bits in the second read; idle high
* before and after each, so the toggles sample ones
vdq dq_src 0 pwl(0 {hi}
+ {t0+0*ui-ramp/2} {hi} {t0+0*ui+ramp/2} {lo}
+ {t0+6*ui-ramp/2} {lo} {t0+6*ui+ramp/2} {hi}
+ {t0+7*ui-ramp/2} {hi} {t0+7*ui+ramp/2} {lo}
+ {t0+12*ui-ramp/2} {lo} {t0+12*ui+ramp/2} {hi}
+ {t0+14*ui-ramp/2} {hi} {t0+14*ui+ramp/2} {lo}
+ {t0+18*ui-ramp/2} {lo} {t0+18*ui+ramp/2} {hi}
+ {t0+19*ui-ramp/2} {hi} {t0+19*ui+ramp/2} {lo}
+ {t0+20*ui-ramp/2} {lo} {t0+20*ui+ramp/2} {hi}
+ {t0+21*ui-ramp/2} {hi} {t0+21*ui+ramp/2} {lo}
+ {t0+24*ui-ramp/2} {lo} {t0+24*ui+ramp/2} {hi}
+ {t0+28*ui-ramp/2} {hi} {t0+28*ui+ramp/2} {lo}
+ {t0+30*ui-ramp/2} {lo} {t0+30*ui+ramp/2} {hi}
+ {t0+31*ui-ramp/2} {hi} {t0+31*ui+ramp/2} {lo}
+ {t0+34*ui-ramp/2} {lo} {t0+34*ui+ramp/2} {hi}
+ {t0+35*ui-ramp/2} {hi} {t0+35*ui+ramp/2} {lo}
+ {t0+36*ui-ramp/2} {lo} {t0+36*ui+ramp/2} {hi}
+ {t0+38*ui-ramp/2} {hi} {t0+38*ui+ramp/2} {lo}
+ {t0+40*ui-ramp/2} {lo} {t0+40*ui+ramp/2} {hi}
+ {t0+43*ui-ramp/2} {hi} {t0+43*ui+ramp/2} {lo}
+ {t0+44*ui-ramp/2} {lo} {t0+44*ui+ramp/2} {hi}
+ {t0+45*ui-ramp/2} {hi} {t0+45*ui+ramp/2} {lo}
+ {t0+46*ui-ramp/2} {lo} {t0+46*ui+ramp/2} {hi}
+ {t0+47*ui-ramp/2} {hi} {t0+47*ui+ramp/2} {lo}
+ {t0+49*ui-ramp/2} {lo} {t0+49*ui+ramp/2} {hi}
+ {t0+54*ui-ramp/2} {hi} {t0+54*ui+ramp/2} {lo}
+ {t0+55*ui-ramp/2} {lo} {t0+55*ui+ramp/2} {hi}
+ {t0+56*ui-ramp/2} {hi} {t0+56*ui+ramp/2} {lo}
+ {t0+60*ui-ramp/2} {lo} {t0+60*ui+ramp/2} {hi}
+ {t0+63*ui-ramp/2} {hi} {t0+63*ui+ramp/2} {lo}
+ {t0+64*ui-ramp/2} {lo} {t0+64*ui+ramp/2} {hi}
+ {t0+80*ui-ramp/2} {hi} {t0+80*ui+ramp/2} {lo}
+ {t0+82*ui-ramp/2} {lo} {t0+82*ui+ramp/2} {hi}
+ {t0+83*ui-ramp/2} {hi} {t0+83*ui+ramp/2} {lo}
+ {t0+85*ui-ramp/2} {lo} {t0+85*ui+ramp/2} {hi}
+ {t0+86*ui-ramp/2} {hi} {t0+86*ui+ramp/2} {lo}
+ {t0+88*ui-ramp/2} {lo} {t0+88*ui+ramp/2} {hi}
+ {t0+90*ui-ramp/2} {hi} {t0+90*ui+ramp/2} {lo}
+ {t0+91*ui-ramp/2} {lo} {t0+91*ui+ramp/2} {hi}
+ {t0+93*ui-ramp/2} {hi} {t0+93*ui+ramp/2} {lo}
+ {t0+94*ui-ramp/2} {lo} {t0+94*ui+ramp/2} {hi}
+ {t0+95*ui-ramp/2} {hi} {t0+95*ui+ramp/2} {lo}
+ {t0+96*ui-ramp/2} {lo} {t0+96*ui+ramp/2} {hi})
rdq dq_src dq 34
cpad dq 0 200f

* VREF: 1 kohm source with 1 pF of decoupling
vvref vref_src 0 {vref}
rvref vref_src vref 1k
cvref vref 0 1p

xrx dq vref strobe rst bias_p q0 q1 q2 q3 q4 q5 q6 q7 rx_clk VDD 0 rx_dq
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
.tran 2p 69n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata rx_tb.txt v(strobe) v(rst) v(dq) v(xrx.slicer_clk) v(xrx.d_rise) v(xrx.d_fall) v(xrx.xtree.half_clk) v(xrx.tree_clkb) v(xrx.xtree.preset) v(xrx.xtree.xquiet.t) v(rx_clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* expected bits, q0 first, twelve words: each read's preamble byte (2 for its six stale bits, then the
* toggle's rise and fall samples of the idle DQ), then its bits: 64 in the first read, 16 in the second
compose expected values 2 2 2 2 2 2 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 2 2 2 2 2 2 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let half = v(vdd)[0] / 2
let errors = 0
let checked = 0
let word = 0
while word <= 11
  let rise = word + 1
  meas tran capture when v(rx_clk)=$&half rise=$&rise td=2.2n
  let bit = 0
  let value = 0
  while bit <= 7
    let index = 8 * word + bit
    meas tran level find v(q$&bit) at=$&capture
    let got = level gt half
    let value = value + got * 2^bit
    if expected[index] lt 2
      let errors = errors + abs(got - expected[index])
      let checked = checked + 1
    end
    let bit = bit + 1
  end
  echo word $&word at $&capture s = $&value
  let word = word + 1
end
echo bits_checked = $&checked
echo bit_errors = $&errors
.endc
.end
