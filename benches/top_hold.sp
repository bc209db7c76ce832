* top_hold: drift of a floating TOP over one conversion and the reset residual after the next track

* Both cdac sides, as in the converter (one comparator on TOPP and TOPN, spice/bias.sp for VCMT).
* Two samples (INP = 1 V, INN = 0, and the reverse) are each held at the MSB trial for one
* conversion (11 cycles, 423 ns) with the reset switches off: each TOP's drift is referred to
* the input. The reset residual is TOPP - TOPN at the second sampling instant, after 2.5 cycles
* of track from a held MSB trial. The inputs step 52 ns and 92 ns before the two sampling
* instants. The drift at tt is about 40 uV, below the simulator's voltage tolerance (reltol
* 1e-4), so it moves by a few uV with the time step. A 0.2 ns maximum step gives the figures
* of a 20 ps one within 0.0001 LSB at every corner, in an eighth of the time.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4
.param tclk=38.46n te=80p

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

* inputs: 0 V, stepped to 1 V 52 ns before the sampling instant at 2.5 T, then to 0 V at 15.1 T
* for the one at 17.5 T; INN = 1 V - INP
VINP inp_src 0 PWL(0 0 43.87n 0 44.87n 1.0 {15.1*tclk} 1.0 {15.1*tclk+1n} 0)
VINN inn_src 0 PWL(0 1.0 43.87n 1.0 44.87n 0 {15.1*tclk} 0 {15.1*tclk+1n} 1.0)
RINP inp_src inp 100
RINN inn_src inn 100

* phases: track to 2.5 T, hold to 15 T, track to 17.5 T, hold to 29.5 T
VTRST trst_src 0 PWL(0 {vdd} {2.5*tclk} {vdd} {2.5*tclk+te} 0 {15*tclk} 0 {15*tclk+te} {vdd} {17.5*tclk} {vdd} {17.5*tclk+te} 0)
RTRST trst_src trst 100
VSMP smp_src 0 PWL(0 {vdd} {3*tclk} {vdd} {3*tclk+te} 0 {15*tclk} 0 {15*tclk+te} {vdd} {18*tclk} {vdd} {18*tclk+te} 0)
RSMP smp_src smp 100

* MSB trial from each SMP fall: DP = 1000000000, DN = 0111111111; all zero while tracking
VDT dt_src 0 PWL(0 0 {3*tclk} 0 {3*tclk+te} {vdd} {15*tclk} {vdd} {15*tclk+te} 0 {18*tclk} 0 {18*tclk+te} {vdd})
VDZ dz_src 0 {0 + 0}
RDP9 dt_src dp9 100
RDP dz_src dp 100
RDN9 dz_src dn9 100
RDN dt_src dn 100

XDP topp inp vcmt smp trst dp9 dp dp dp dp dp dp dp dp dp vref vddd 0 cdac
XDN topn inn vcmt smp trst dn9 dn dn dn dn dn dn dn dn dn vref vddd 0 cdac

.save v(topp) v(topn) v(inp)

.control
tran 0.2n 1142.3n

* held MSB trials: one cycle after each sampling instant and 423 ns later; tops at the second instant
let bad = 0
let vs1 = -999
let vs2 = -999
let p1 = -999
let p2 = -999
let p3 = -999
let p4 = -999
let n1 = -999
let n2 = -999
let n3 = -999
let n4 = -999
let pr = -999
let nr = -999
meas tran vs1 find v(inp) at=96.15n
meas tran vs2 find v(inp) at=673.05n
meas tran p1 find v(topp) at=134.61n
meas tran p2 find v(topp) at=557.67n
meas tran p3 find v(topp) at=711.51n
meas tran p4 find v(topp) at=1134.57n
meas tran n1 find v(topn) at=134.61n
meas tran n2 find v(topn) at=557.67n
meas tran n3 find v(topn) at=711.51n
meas tran n4 find v(topn) at=1134.57n
meas tran pr find v(topp) at=673.05n
meas tran nr find v(topn) at=673.05n
let bad = bad + (vs1 eq -999) + (vs2 eq -999) + (p1 eq -999) + (p2 eq -999) + (p3 eq -999) + (p4 eq -999)
let bad = bad + (n1 eq -999) + (n2 eq -999) + (n3 eq -999) + (n4 eq -999) + (pr eq -999) + (nr eq -999)
if bad > 0
  echo "ERROR top_hold: a measure failed"
  quit 1
end

let lsb = 2.0/1024

* droop of each top, referred to the input through the P side's alpha from the two samples
let alpha_s = (p3 - p1)/(vs1 - vs2)
let droop = vector(4)
let droop[0] = abs(p2 - p1)
let droop[1] = abs(p4 - p3)
let droop[2] = abs(n2 - n1)
let droop[3] = abs(n4 - n3)
let top_droop_lsb = vecmax(droop)/alpha_s/lsb
let reset_residual_lsb = abs(pr - nr)/alpha_s/lsb

echo "alpha_s = $&alpha_s"
echo "top_droop_lsb = $&top_droop_lsb"
echo "reset_residual_lsb = $&reset_residual_lsb"
quit 0
.endc
.end
