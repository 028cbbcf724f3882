* tx_tree_tb: ser_tree at 1.6 Gb/s, bit check and 2:1 capture-phase sweep
* header: python3 tools/corner_header.py CORNER > build/tx_header.spice
.include ../build/tx_header.spice
.include ../build/cells/ser_mux2.spice
.include ../spice/ser_tree.sp

.param vdd_core={vdd}
* first ck200 rise, nominal phases and the sweep offset of ck800
.param t0=5n edge=40n*1e-3
.param shift=0
.param t400={t0+1.25n} t800={t0+1.875n+shift}

vvdd VDD 0 {vdd_core}
vvss VSS 0 0

* clocks through 50 ohm, 40 ps edges, pulse delay set so the mid-edge is at the stated time
vck200 s200 0 pulse(0 {vdd_core} {t0-edge/2} {edge} {edge} {2.5n-edge} 5n)
vck200b s200b 0 pulse({vdd_core} 0 {t0-edge/2} {edge} {edge} {2.5n-edge} 5n)
vck400 s400 0 pulse(0 {vdd_core} {t400-2.5n-edge/2} {edge} {edge} {1.25n-edge} 2.5n)
vck400b s400b 0 pulse({vdd_core} 0 {t400-2.5n-edge/2} {edge} {edge} {1.25n-edge} 2.5n)
vck800 s800 0 pulse(0 {vdd_core} {t800-2.5n-edge/2} {edge} {edge} {0.625n-edge} 1.25n)
vck800b s800b 0 pulse({vdd_core} 0 {t800-2.5n-edge/2} {edge} {edge} {0.625n-edge} 1.25n)
rck200 s200 ck200 50
rck200b s200b ck200b 50
rck400 s400 ck400 50
rck400b s400b ck400b 50
rck800 s800 ck800 50
rck800b s800b ck800b 50

* data words 0 to 3 launched at ck200 falls (t0-2.5n+5n*w), through 50 ohm
* word 0: 1 0 1 1 0 0 1 0, word 1: 0 1 1 1 0 1 0 0, word 2: 1 1 0 0 1 0 1 1, word 3: 0 0 0 1 1 1 1 0
.param w0={t0-2.5n} w1={t0+2.5n} w2={t0+7.5n} w3={t0+12.5n} w4={t0+17.5n}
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

xtree d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b q VDD VSS ser_tree
* next stage: a predrive input equivalent (one ser_mux2 data input pair)
xload q q ck800 ck800b qload VDD VSS ser_mux2

* sample threshold 0.85 V: half of the lowest VDD
.option method=gear
.control
set num_threads=1
let expected = vector(32)
compose expected values 1 0 1 1 0 0 1 0 0 1 1 1 0 1 0 0 1 1 0 0 1 0 1 1 0 0 0 1 1 1 1 0
* nominal run, then ck800 moved early and late; a sample is taken 0.4 ns after each ck800 edge
foreach sh 0 -200 -300 -350 -400 -450 -500 200 300 400 500 600
  alterparam shift = {$sh*1e-12}
  reset
  tran 20p 30n
  let errors = 0
  let i = 0
  while i < 32
    let ts = 5n + 1.875n + $sh*1e-12 + 0.625n*i + 0.4n
    let vsamp = -1
    meas tran vsamp find v(q) at=$&ts
    if vsamp < -0.5
      echo "sample failed at $&ts"
      quit 1
    end
    let bit = vsamp gt 0.85
    if bit ne expected[i]
      let errors = errors + 1
    end
    let i = i + 1
  end
  echo "shift_ps = $sh errors = $&errors"
end
.endc
.end
