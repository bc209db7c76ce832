* comp_noise: input-referred comparator noise, an estimate from .noise with the latch in reset

* The figure is an estimate, because ngspice has no periodic noise analysis and its devices are
* silent in transient. vn_pre_mv is the preamplifier's differential output noise, integrated
* from 1 kHz to 10 GHz (its whole bandwidth), divided by its low-frequency gain pre_gain.
* vn_latch_mv is the latch taken as the kT/C noise of its two regeneration nodes (XA, XB),
* sqrt(2 kT / C_X), put 1:1 at the latch input with no credit for the gain of the latch's
* input pair, then divided by pre_gain. C_X is measured here from the admittance of node XA
* in reset. vn_mv is the root sum of squares of the two. The DAC's source resistance is made
* noiseless because the sampled kT/C noise is budgeted apart.

.include spice/comparator.sp
.include spice/bias.sp
.include spice/srlatch.sp

* supplies and reference current
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VPD pdsrc 0 {0 + 0}
RPD pdsrc pdi 100

* bias and common mode
XBIAS iref pdi vbn vcmt vddb 0 bias

* CLKC held low: latch in reset
VCLK clksrc 0 {0 + 0}
RCLK clksrc clkc 100

* DAC tops at VCMT; the AC input is on INP alone, so the gain to PA - PB is the differential gain
VINP srcp0 0 dc 0 ac 1
BSRCP srcp 0 V = v(vcmt) + v(srcp0)
BSRCN srcn 0 V = v(vcmt)
RSP srcp inp 1k noisy=0
RSN srcn inn 1k noisy=0
CTP inp 0 0.5p
CTN inn 0 0.5p

* comparator and its decision latch
* trim at mid-code (64)
XCMP inp inn clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
XSR outp outn q qb vddc 0 srlatch

* probe of the latch node capacitance (AC only)
IPROBE 0 xcmp.xa dc 0 ac 0

* temperature, for kT
BTEMP tcel 0 V = temper

.options method=gear reltol=1e-4

.control
set num_threads=1

op
let tk = v(tcel) + 273.15
set tkel = "$&tk"

* preamplifier gain, from INP alone
ac dec 10 1k 10G
let pre_gain = -1
let apre = mag(v(xcmp.pa) - v(xcmp.pb))
meas ac pre_gain find apre at=10k
set gain = "$&pre_gain"
let f3 = -1
let a3 = pre_gain/sqrt(2)
meas ac f3 when apre=$&a3 fall=1
set fpre = "$&f3"

* input capacitance of INP at 10 MHz, INN held by its source, from the current in RSP less CTP
let c_in = -1
let iin = (v(srcp) - v(inp))/1k
let cin_v = imag(iin/v(inp))/(2*pi*frequency) - 0.5e-12
meas ac c_in find cin_v at=10Meg
set cin = "$&c_in"

* regeneration node capacitance from the probe current at 1 GHz (XA, in reset)
alter @VINP[acmag] = 0
alter @IPROBE[acmag] = 1
ac dec 10 1k 10G
let c_x = -1
let yxa = 1/v(xcmp.xa)
let cxa_v = imag(yxa)/(2*pi*frequency)
meas ac c_x find cxa_v at=1G
set cx = "$&c_x"
alter @VINP[acmag] = 1
alter @IPROBE[acmag] = 0

* noise at PA - PB; integrated output noise from the totals plot
noise v(xcmp.pa, xcmp.pb) VINP dec 20 1k 10G
let vout = -1
let vout = onoise_total
set vo = "$&vout"

let pg = $gain
let cxv = $cx
let vo = $vo
let ok = 1
let f3v = $fpre
let cinv = $cin
if pg < 1 | f3v < 0 | cinv < 0
  echo "ERROR preamplifier gain, bandwidth or input capacitance not measured"
  let ok = 0
end
if cxv < 1e-16
  echo "ERROR latch node capacitance not measured"
  let ok = 0
end
if vo <= 0
  echo "ERROR preamplifier output noise not measured"
  let ok = 0
end
if ok = 0
  quit 1
end

let kt = 1.380649e-23*$tkel
let vn_pre = 1e3*vo/pg
let vn_latch = 1e3*sqrt(2*kt/cxv)/pg
let vn = sqrt(vn_pre^2 + vn_latch^2)
let c_x_ff = 1e15*cxv
let c_in_ff = 1e15*$cin
let f3m = 1e-6*$fpre
let rc_pre = 1e9/(2*pi*$fpre)
echo "vn_mv = $&vn"
echo "pre_gain = $&pg"
echo "vn_pre_mv = $&vn_pre"
echo "vn_latch_mv = $&vn_latch"
echo "c_latch_ff = $&c_x_ff"
echo "c_in_ff = $&c_in_ff"
echo "pre_f3db_mhz = $&f3m"
echo "pre_rc_ns = $&rc_pre"
quit 0
.endc
.end
