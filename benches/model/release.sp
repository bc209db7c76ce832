release: the sample's lag behind TRST at the logic's level, through the TRST level shifter
* Both cdac sides with the comparator and bias as in the converter; TRST_L steps on VDD as the
* control's bridge drives it, through the converter's TRST level shifter. SMP stays high, so the
* bottom plates keep tracking after each release and TOPP - TOPN follows them by the gain from
* the charge frozen at the release. Two releases at a differential input of zero: the first with
* the inputs held (charge injection alone), the second with INP ramping up and INN down at
* 10 mV/ns each through 0.5 V at the release. The sample, the bottom plates' difference less
* TOPP - TOPN over the gain, against the source's difference at TRST_L's VDD/2 crossing, gives
* the lag of the sample behind that crossing: the switches' tracking lag, the top plate's lag and
* the level shifter's and the reset switch's turn-off delay together.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp
.include spice/lvlshift.sp

.options method=gear reltol=1e-4
.param t1=20n t2=90n

* supplies
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VVREF vref_src 0 {vref}
RVREF vref_src vref 2
CVREF vref 0 100p
VPDI pdi 0 {0 + 0}

* bias, comparator on both tops, latch in reset
XBIAS iref pdi vbn vcmt vddc 0 bias
XCMP topp topn clkc outp outn vbn pdi vddc 0 comparator
XHOLD outp outn comp compb vddc 0 srlatch
VCLKC clkc_src 0 {0 + 0}
RCLKC clkc_src clkc 100

* inputs: held at 0.5 V through the first release, then a ramp at 10 mV/ns a side, 0.5 V at t2
VINP inp_src 0 PWL(0 0.5 50n 0.5 60n 0.2 120n 0.8)
VINN inn_src 0 PWL(0 0.5 50n 0.5 60n 0.8 120n 0.2)
RINP inp_src inp 100
RINN inn_src inn 100

* TRST_L on VDD: releases at t1 and t2, reset again between them
VTRSTL trstl 0 PWL(0 {vdd} {t1} {vdd} {t1+20p} 0 {t1+20n} 0 {t1+20n+20p} {vdd} {t2} {vdd} {t2+20p} 0)
XLTRST trstl trst vddd vddd 0 lvlshift wn=1u wp=2u
VSMP smp 0 {vdd}
VD d 0 {0 + 0}

XDP topp inp vcmt smp trst d d d d d d d d d d vref vddd 0 cdac
XDN topn inn vcmt smp trst d d d d d d d d d d vref vddd 0 cdac

.save v(vddd) v(topp) v(topn) v(trstl) v(inp_src) v(inn_src) v(xdp.b9) v(xdn.b9)

.control
tran 10p 120n 0 10p
let vhalf = v(vddd)[0]/2
let tc1 = -1
let tc2 = -1
meas tran tc1 when v(trstl)=$&vhalf fall=1
meas tran tc2 when v(trstl)=$&vhalf fall=2
if tc1 < 0 | tc2 < 0
  echo "ERROR release: no TRST_L fall"
  quit 1
end
* TOPP - TOPN after the held release (30 ns) and after the ramped one (95 and 100 ns), the
* plates' difference at the latter two, the source's at the second crossing
let p0 = -999
let n0 = -999
let pa = -999
let na = -999
let pb = -999
let nb = -999
let bpa = -999
let bna = -999
let bpb = -999
let bnb = -999
let sp = -999
let sn = -999
meas tran p0 find v(topp) at=30n
meas tran n0 find v(topn) at=30n
meas tran pa find v(topp) at=95n
meas tran na find v(topn) at=95n
meas tran pb find v(topp) at=100n
meas tran nb find v(topn) at=100n
meas tran bpa find v(xdp.b9) at=95n
meas tran bna find v(xdn.b9) at=95n
meas tran bpb find v(xdp.b9) at=100n
meas tran bnb find v(xdn.b9) at=100n
meas tran sp find v(inp_src) at=$&tc2
meas tran sn find v(inn_src) at=$&tc2
if p0 eq -999 | n0 eq -999 | pa eq -999 | na eq -999 | pb eq -999 | nb eq -999 | bpa eq -999 | bna eq -999 | bpb eq -999 | bnb eq -999 | sp eq -999 | sn eq -999
  echo "ERROR release: a measure failed"
  quit 1
end
let dc_top = p0 - n0
let top_a = pa - na
let top_b = pb - nb
let bot_a = bpa - bna
let bot_b = bpb - bnb
let src_c = sp - sn
* gain from the tops following the plates after the second release
let release_gain = (top_b - top_a)/(bot_b - bot_a)
* the held release samples the plates' own difference, so its top difference after it is the
* reset switches' charge injection alone
let sample = bot_a - (top_a - dc_top)/release_gain
let release_lag_ns = (src_c - sample)/0.02
echo "release_gain = $&release_gain"
echo "release_lag_ns = $&release_lag_ns"
quit 0
.endc
.end
