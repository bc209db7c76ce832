* bias_settle: bias and VCMT, power-down current and wake-up after PD release

.include spice/comparator.sp
.include spice/bias.sp

.options method=gear reltol=1e-4

* supplies and reference current; the bias has its own VDDA source
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}

* PDI high from the start, released at 500 ns (100 ps edge, 100 ohm source)
VPD pdsrc 0 PWL(0 {vdd} 500n {vdd} 500.1n 0)
RPD pdsrc pdi 100

* loads: the comparator (tail on VBN, latch in reset) and both DAC tops held at VCMT by their
* reset switches (2 kohm each, TRST is high in power-down and while tracking)
XBIAS iref pdi vbn vcmt vddb 0 bias
VCLK clkc 0 {0 + 0}
* trim at mid-code (64)
XCMP topp topn clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
RSWP vcmt topp 2k
RSWN vcmt topn 2k
CTP topp botp 0.5p
CTN topn botn 0.5p

* start of a track at 2.2 us: the bottom plates step by 1 V differential with 50 mV of common
* mode (input common mode 50 mV off VREF/2), a 50 fC common-mode charge for VCMT to return
VBOTP botp 0 PWL(0 0 2.2u 0 2.2001u 0.55)
VBOTN botn 0 PWL(0 0 2.2u 0 2.2001u -0.45)

.save v(vcmt) v(vbn) i(VDDB)

.control
set num_threads=1
tran 0.1n 2.4u 0 1n

* power-down current over the last 100 ns before release, after 400 ns in power-down
let qpd = 1e3
meas tran qpd integ i(VDDB) from=400n to=500n
* settled values and bias current over the 200 ns before the track step
let vcf = -1
let vbf = -1
let qon = 1e3
meas tran vcf avg v(vcmt) from=2.0u to=2.2u
meas tran vbf avg v(vbn) from=2.0u to=2.2u
meas tran qon integ i(VDDB) from=2.0u to=2.2u

if qpd > 1e2 | qon > 1e2 | vcf < 0 | vbf < 0
  echo "ERROR currents or settled values not measured"
  quit 1
end

* last time each line is 1 mV away from its settled value
let ec = abs(v(vcmt) - vcf)
let eb = abs(v(vbn) - vbf)
let tc = -1
let tb = -1
meas tran tc when ec=1e-3 cross=last from=0 to=2.2u
meas tran tb when eb=1e-3 cross=last from=0 to=2.2u
if tc < 500e-9 | tb < 500e-9
  echo "ERROR settling time not measured"
  quit 1
end
let ts = tc
if tb > tc
  let ts = tb
end
let t_settle = 1e9*(ts - 500.05e-9)

* VCMT 96 ns (one track) after the step
let vce = -1
meas tran vce find v(vcmt) at=2.296u
if vce < 0
  echo "ERROR droop not measured"
  quit 1
end
let droop = 1e3*abs(vce - vcf)

let i_pd = -1e9*qpd/100e-9
let i_on = -1e6*qon/200e-9
let tcn = 1e9*(tc - 500.05e-9)
let tbn = 1e9*(tb - 500.05e-9)
echo "vcmt_v = $&vcf"
echo "i_bias_ua = $&i_on"
echo "t_settle_ns = $&t_settle"
echo "i_pd_bias_na = $&i_pd"
echo "vbn_v = $&vbf"
echo "t_settle_vcmt_ns = $&tcn"
echo "t_settle_vbn_ns = $&tbn"
echo "vcmt_droop_mv = $&droop"
quit 0
.endc
.end
