release: the sample's lag behind TRST at the logic's level, through the converter's own sequence
* Both cdac sides with the comparator and bias as in the converter; TRST_L steps on VDD with the
* co-simulation bridge's 150 ps edge, through the converter's TRST level shifter. Each of three
* samples is taken as a conversion takes it: TRST falls, SMP falls half a clock period later,
* and the drivers then take every plate to code 0, where TOPP - TOPN is read. Two samples are
* held (a differential input of 0 and of 0.1 V) and give the gain from the pins to the tops; the
* third is taken with INP ramping up and INN down at 10 mV/ns each through 0.5 V at the release.
* Its sample against the source's difference at TRST_L's VDD/2 crossing gives the lag of the
* sample behind that crossing: the switches' tracking lag, the top plate's lag, the level
* shifter's and the reset switch's turn-off delay, and whatever the sampling switches' turn-off
* and the plates' drive add before the code is on the plates.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp
.include spice/lvlshift.sp

.options method=gear reltol=1e-4
* half a clock period at 26 MHz: SMP falls this long after TRST (Conversion control, section Timing)
.param th=19.23n te=150p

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
* trim at mid-code (64)
XCMP topp topn clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
XHOLD outp outn comp compb vddc 0 srlatch
VCLKC clkc_src 0 {0 + 0}
RCLKC clkc_src clkc 100

* inputs: held at 0 V differential for the release at 20 ns, at +0.1 V for the one at 100 ns,
* then a ramp of 10 mV/ns a side through 0.5 V at the release at 180 ns
VINP inp_src 0 PWL(0 0.5 45n 0.5 50n 0.55 125n 0.55 130n 0.2 150n 0.2 210n 0.8)
VINN inn_src 0 PWL(0 0.5 45n 0.5 50n 0.45 125n 0.45 130n 0.8 150n 0.8 210n 0.2)
RINP inp_src inp 100
RINN inn_src inn 100

* TRST_L on VDD falls at 20, 100 and 180 ns and rises again 40 ns later; SMP falls th after
* each fall and rises with TRST_L
VTRSTL trstl 0 PWL(0 {vdd} 20n {vdd} {20n+te} 0 60n 0 {60n+te} {vdd} 100n {vdd} {100n+te} 0
+ 140n 0 {140n+te} {vdd} 180n {vdd} {180n+te} 0)
XLTRST trstl trst vddd vddd 0 lvlshift wn=1u wp=2u
VSMP smp_src 0 PWL(0 {vdd} {20n+th} {vdd} {20n+th+te} 0 60n 0 {60n+te} {vdd} {100n+th} {vdd}
+ {100n+th+te} 0 140n 0 {140n+te} {vdd} {180n+th} {vdd} {180n+th+te} 0)
RSMP smp_src smp 100
VD d 0 {0 + 0}

XDP topp inp vcmt smp trst d d d d d d d d d d vref vddd 0 cdac
XDN topn inn vcmt smp trst d d d d d d d d d d vref vddd 0 cdac

.save v(vddd) v(topp) v(topn) v(trstl) v(inp_src) v(inn_src)

.control
tran 10p 220n 0 10p
let vhalf = v(vddd)[0]/2
let tc = -1
meas tran tc when v(trstl)=$&vhalf fall=3
* TOPP - TOPN with every plate on code 0, 15 ns after each SMP fall
let p0 = -999
let n0 = -999
let p1 = -999
let n1 = -999
let p2 = -999
let n2 = -999
let sp = -999
let sn = -999
meas tran p0 find v(topp) at=55n
meas tran n0 find v(topn) at=55n
meas tran p1 find v(topp) at=135n
meas tran n1 find v(topn) at=135n
meas tran p2 find v(topp) at=215n
meas tran n2 find v(topn) at=215n
if tc > 0
  meas tran sp find v(inp_src) at=$&tc
  meas tran sn find v(inn_src) at=$&tc
end
if tc < 0 | p0 eq -999 | n0 eq -999 | p1 eq -999 | n1 eq -999 | p2 eq -999 | n2 eq -999 | sp eq -999 | sn eq -999
  echo "ERROR release: a measure failed"
  quit 1
end
* the code is the same for all three, so the tops differ by the gain times the samples' difference
let release_gain = ((p0 - n0) - (p1 - n1))/0.1
if release_gain le 0
  echo "ERROR release: the tops did not follow the held input"
  quit 1
end
let sample = ((p0 - n0) - (p2 - n2))/release_gain
let release_lag_ns = ((sp - sn) - sample)/0.02
echo "release_gain = $&release_gain"
echo "release_lag_ns = $&release_lag_ns"
quit 0
.endc
.end
