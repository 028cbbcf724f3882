* vref ladder: every code 0 to 127 at one VDDQ, operating points
* Run from the run folder, which holds the three included files.
.include vref_header.spice
.include vref_cells.spice
.include vref_params.spice
.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* code drivers through 50 ohm
vc0 drive0 0 0
vc1 drive1 0 0
vc2 drive2 0 0
vc3 drive3 0 0
vc4 drive4 0 0
vc5 drive5 0 0
vc6 drive6 0 0
rc0 drive0 code0 50
rc1 drive1 code1 50
rc2 drive2 code2 50
rc3 drive3 code3 50
rc4 drive4 code4 50
rc5 drive5 code5 50
rc6 drive6 code6 50

xladder code0 code1 code2 code3 code4 code5 code6 vref vdd vddq 0 vref_ladder

* two slicer inputs
cslicer1 vref 0 15f
cslicer2 vref 0 15f

.control
set num_threads=1
option klu
setplot const
let code = 0
while code < 128
  let rest = const.code
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc0 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc1 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc2 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc3 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc4 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc5 dc = $&level
  let rest = floor(rest/2)
  let bit = rest - 2*floor(rest/2)
  let level = supply*bit
  alter vc6 dc = $&level
  op
  let volts = v(vref)*1e6
  let ladder = -i(vddq)*1e9
  let core = -i(vdd)*1e9
  echo row $&const.code $&volts $&ladder $&core
  destroy
  let const.code = const.code + 1
end
.endc
.end
