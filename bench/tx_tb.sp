* tx_tb: DQ and DQS write paths at 1.6 Gb/s into 60 ohm to VDDQ and 1 pF
* header: python3 tools/corner_header.py CORNER > build/tx_header.spice
* run with 'set ngbehavior=hs' in .spiceinit: pod_driver groups its legs with m
.include ../build/tx_header.spice
.include ../build/cells/ser_mux2.spice
.include ../build/cells/predrive.spice
.include ../build/cells/pod_leg.spice
.include ../build/cells/pad_esd.spice
.include ../spice/ser_tree.sp
.include ../spice/pod_driver.sp

* VDDQ is two thirds of VDD at every corner of the limits
.param vdd_core={vdd} vddq_io={vdd*2/3}
* trim codes from bench/leg_search.py at tt
.param pu_code=31 pd_code=29
.param t0=5n edge=40p
.param t400={t0+1.25n} t800={t0+1.875n} t800q={t800+312.5p}

* supplies, one source per path for the energy split
vtree vdd_tree 0 {vdd_core}
vdqd vdd_dq 0 {vdd_core}
vdqq vddq_dq 0 {vddq_io}
vdqsd vdd_dqs 0 {vdd_core}
vdqsq vddq_dqs 0 {vddq_io}
vtermdq vddq_far_dq 0 {vddq_io}
vtermdqs vddq_far_dqs 0 {vddq_io}
vvss VSS 0 0

* clocks through 50 ohm, 40 ps edges, mid-edge at the stated times
vck200 s200 0 pulse(0 {vdd_core} {t0-edge/2} {edge} {edge} {2.5n-edge} 5n)
vck200b s200b 0 pulse({vdd_core} 0 {t0-edge/2} {edge} {edge} {2.5n-edge} 5n)
vck400 s400 0 pulse(0 {vdd_core} {t400-2.5n-edge/2} {edge} {edge} {1.25n-edge} 2.5n)
vck400b s400b 0 pulse({vdd_core} 0 {t400-2.5n-edge/2} {edge} {edge} {1.25n-edge} 2.5n)
vck800 s800 0 pulse(0 {vdd_core} {t800-2.5n-edge/2} {edge} {edge} {0.625n-edge} 1.25n)
vck800b s800b 0 pulse({vdd_core} 0 {t800-2.5n-edge/2} {edge} {edge} {0.625n-edge} 1.25n)
vck800q s800q 0 pulse(0 {vdd_core} {t800q-2.5n-edge/2} {edge} {edge} {0.625n-edge} 1.25n)
vck800qb s800qb 0 pulse({vdd_core} 0 {t800q-2.5n-edge/2} {edge} {edge} {0.625n-edge} 1.25n)
rck200 s200 ck200 50
rck200b s200b ck200b 50
rck400 s400 ck400 50
rck400b s400b ck400b 50
rck800 s800 ck800 50
rck800b s800b ck800b 50
rck800q s800q ck800q 50
rck800qb s800qb ck800qb 50

* data words 0 to 3 launched at ck200 falls, through 50 ohm
* word 0: 1 0 1 1 0 0 1 0, word 1: 0 1 1 1 0 1 0 0, word 2: 1 1 0 0 1 0 1 1, word 3: 0 0 0 1 1 1 1 0
.param w1={t0+2.5n} w2={t0+7.5n} w3={t0+12.5n}
.param hi={vdd_core}
vd0 s0 0 pwl(0 {hi} {w1-edge/2} {hi} {w1+edge/2} 0 {w2-edge/2} 0 {w2+edge/2} {hi} {w3-edge/2} {hi} {w3+edge/2} 0)
vd1 s1 0 pwl(0 0 {w1-edge/2} 0 {w1+edge/2} {hi} {w3-edge/2} {hi} {w3+edge/2} 0)
vd2 s2 0 pwl(0 {hi} {w2-edge/2} {hi} {w2+edge/2} 0)
vd3 s3 0 pwl(0 {hi} {w2-edge/2} {hi} {w2+edge/2} 0 {w3-edge/2} 0 {w3+edge/2} {hi})
vd4 s4 0 pwl(0 0 {w2-edge/2} 0 {w2+edge/2} {hi})
vd5 s5 0 pwl(0 0 {w1-edge/2} 0 {w1+edge/2} {hi} {w2-edge/2} {hi} {w2+edge/2} 0 {w3-edge/2} 0 {w3+edge/2} {hi})
vd6 s6 0 pwl(0 {hi} {w1-edge/2} {hi} {w1+edge/2} 0 {w2-edge/2} 0 {w2+edge/2} {hi})
vd7 s7 0 pwl(0 0 {w2-edge/2} 0 {w2+edge/2} {hi} {w3-edge/2} {hi} {w3+edge/2} 0)
rd0 s0 d0 50
rd1 s1 d1 50
rd2 s2 d2 50
rd3 s3 d3 50
rd4 s4 d4 50
rd5 s5 d5 50
rd6 s6 d6 50
rd7 s7 d7 50

* control inputs: write mode, no termination, trims from the codes
vwr wr_en 0 {vdd_core}
vnoterm noterm 0 0
vpu0 pu0 0 {vdd_core*(floor(pu_code/1)-2*floor(pu_code/2))}
vpu1 pu1 0 {vdd_core*(floor(pu_code/2)-2*floor(pu_code/4))}
vpu2 pu2 0 {vdd_core*(floor(pu_code/4)-2*floor(pu_code/8))}
vpu3 pu3 0 {vdd_core*(floor(pu_code/8)-2*floor(pu_code/16))}
vpu4 pu4 0 {vdd_core*(floor(pu_code/16)-2*floor(pu_code/32))}
vpu5 pu5 0 {vdd_core*(floor(pu_code/32)-2*floor(pu_code/64))}
vpd0 pd0 0 {vdd_core*(floor(pd_code/1)-2*floor(pd_code/2))}
vpd1 pd1 0 {vdd_core*(floor(pd_code/2)-2*floor(pd_code/4))}
vpd2 pd2 0 {vdd_core*(floor(pd_code/4)-2*floor(pd_code/8))}
vpd3 pd3 0 {vdd_core*(floor(pd_code/8)-2*floor(pd_code/16))}
vpd4 pd4 0 {vdd_core*(floor(pd_code/16)-2*floor(pd_code/32))}
vpd5 pd5 0 {vdd_core*(floor(pd_code/32)-2*floor(pd_code/64))}
vhalf half 0 {vdd_core}

* DQ: tree, driver, pad
xtree d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b dq_din vdd_tree VSS ser_tree
xdq dq_din wr_en noterm noterm noterm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 half dq_core
+ vdd_dq vddq_dq VSS pod_driver
xdqpad dq dq_core vddq_dq VSS pad_esd

* DQS_T: fixed 1 then 0 on the 90 degree clock, same driver and pad
xdqsmux dqs_one dqs_zero ck800q ck800qb dqs_din vdd_dqs VSS ser_mux2
vone dqs_one 0 {vdd_core}
vzero dqs_zero 0 0
xdqs dqs_din wr_en noterm noterm noterm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 half dqs_core
+ vdd_dqs vddq_dqs VSS pod_driver
xdqspad dqs dqs_core vddq_dqs VSS pad_esd

* far end without a channel: 60 ohm to VDDQ and 1 pF
rtdq dq vddq_far_dq 60
ctdq dq 0 1p
rtdqs dqs vddq_far_dqs 60
ctdqs dqs 0 1p

.option method=gear
.control
set num_threads=1
tran 10p 30n
let vdd_v = v(vdd_tree)[0]
let vddq_v = v(vddq_dq)[0]
* levels in the middle of runs of three (bits 9 to 11 high, 24 to 26 low); bit n starts at 6.875 ns + 625 ps * n
let tb = 6.875n + 10*0.625n + 0.3125n
meas tran v_high find v(dq) at=$&tb
let tb = 6.875n + 25*0.625n + 0.3125n
meas tran v_low find v(dq) at=$&tb
let vmid = (v_high + v_low)/2
echo "dq_vhigh_v = $&v_high"
echo "dq_vlow_v = $&v_low"

* clock to pad: bit 9 rises on a ck800 fall at 12.5 ns, bit 12 falls on a ck800 rise at 14.375 ns
meas tran dq_rise trig v(ck800) val=0.9 fall=1 td=12.3n targ v(dq) val=$&vmid rise=1 td=12.4n
meas tran dq_fall trig v(ck800) val=0.9 rise=1 td=14.2n targ v(dq) val=$&vmid fall=1 td=14.3n
* DQS rises on ck800q rises at t800q + 1.25 ns * k
meas tran dqs_rise trig v(ck800q) val=0.9 rise=1 td=14.5n targ v(dqs) val=$&vmid rise=1 td=14.6n
meas tran dqs_fall trig v(ck800q) val=0.9 fall=1 td=15.1n targ v(dqs) val=$&vmid fall=1 td=15.2n
let skew_rise = (dqs_rise - dq_rise)*1e12
let skew_fall = (dqs_fall - dq_fall)*1e12
echo "dqs_minus_dq_rise = $&skew_rise"
echo "dqs_minus_dq_fall = $&skew_fall"
let delay_mean = (dq_rise + dq_fall)/2
let dq_rise_ps = dq_rise*1e12
let dq_fall_ps = dq_fall*1e12
let dqs_rise_ps = dqs_rise*1e12
let dqs_fall_ps = dqs_fall*1e12
echo "dq_clock_to_pad_rise_ps = $&dq_rise_ps"
echo "dq_clock_to_pad_fall_ps = $&dq_fall_ps"
echo "dqs_clock_to_pad_rise_ps = $&dqs_rise_ps"
echo "dqs_clock_to_pad_fall_ps = $&dqs_fall_ps"

* bit check and eye height over all 32 bit centres
compose expected values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 1 1 0 0 1 0 1 1 0 0 0 1 1 1 1 0
let errors = 0
let ones_min = 10
let zeros_max = -10
let i = 0
while i < 32
  let ts = 6.875n + 0.625n*i + 0.3125n + delay_mean
  let vsamp = -1
  meas tran vsamp find v(dq) at=$&ts
  if vsamp lt 0
    echo "sample failed at $&ts"
    quit 1
  end
  if expected[i] eq 1
    if vsamp lt ones_min
      let ones_min = vsamp
    end
    if vsamp lt vmid
      let errors = errors + 1
    end
  else
    if vsamp gt zeros_max
      let zeros_max = vsamp
    end
    if vsamp gt vmid
      let errors = errors + 1
    end
  end
  let i = i + 1
end
let eye_height = ones_min - zeros_max
echo "dq_bit_errors = $&errors of 32"
echo "dq_eye_height_v = $&eye_height"

* edge crossings against the ideal grid, for the eye width
let tmin = 1
let tmax = -1
let k = 1
while k < 40
  let tc = -1
  meas tran tc when v(dq)=$&vmid cross=$&k td=7n
  if tc lt 0
    break
  end
  if tc gt 27n
    break
  end
  let phase = tc - 6.875n - 0.625n*floor((tc - 6.875n)/0.625n)
  if phase lt tmin
    let tmin = phase
  end
  if phase gt tmax
    let tmax = phase
  end
  let k = k + 1
end
let spread = (tmax - tmin)*1e12
let eye_width = 625 - spread
echo "dq_crossings = $&k"
echo "dq_crossing_spread_ps = $&spread"
echo "dq_eye_width_ps = $&eye_width"

* energy over words 1 to 3 (24 bits) from 11.875 ns
meas tran q_tree integ i(vtree) from=11.875n to=26.875n
meas tran q_dqd integ i(vdqd) from=11.875n to=26.875n
meas tran q_dqq integ i(vdqq) from=11.875n to=26.875n
meas tran q_dqsd integ i(vdqsd) from=11.875n to=26.875n
meas tran q_dqsq integ i(vdqsq) from=11.875n to=26.875n
meas tran q_term integ i(vtermdq) from=11.875n to=26.875n
meas tran q_termdqs integ i(vtermdqs) from=11.875n to=26.875n
let e_tree = -q_tree*vdd_v/24*1e12
let e_dq_vdd = -q_dqd*vdd_v/24*1e12
let e_dq_vddq = -q_dqq*vddq_v/24*1e12
let e_term = -q_term*vddq_v/24*1e12
let e_dqs = -(q_dqsd*vdd_v + q_dqsq*vddq_v + q_termdqs*vddq_v)/24*1e12
echo "energy_tree_pj_per_bit = $&e_tree"
echo "energy_dq_driver_vdd_pj_per_bit = $&e_dq_vdd"
echo "energy_dq_driver_vddq_pj_per_bit = $&e_dq_vddq"
echo "energy_termination_pj_per_bit = $&e_term"
echo "energy_dqs_path_with_termination_pj_per_bit = $&e_dqs"
let e_total = e_tree + e_dq_vdd + e_dq_vddq + e_term + e_dqs/8
echo "energy_write_pj_per_bit = $&e_total (DQ, its termination and one eighth of DQS)"
wrdata tx_tb_waves v(dq) v(dqs) v(dq_din) v(dqs_din) v(ck800)
.endc
.end
