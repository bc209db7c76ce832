* sampling: tau of the bottom-plate sampling network against input level, tracking error estimate, TOP droop and reset residual

* Both cdac sides, as in the converter (one comparator on TOPP and TOPN, spice/bias.sp for VCMT),
* and a lone unit tg with its cap. INP ramps 0 -> 1 V at 10 mV/ns through 100 ohm while INN
* ramps down. The tau at a level is the delay from the INP pin crossing it to a plate crossing
* it; for the cdac it is the charge-weighted delay of the six sampled plates of the P side. The
* tracking error at -1 dBFS, 0.97 MHz is estimated from those taus (see the control section).
* Then two samples (INP = 1 V, INN = 0, and the reverse) are each held at the MSB trial for one
* conversion (11 cycles, 423 ns) with the reset switches off: each TOP's drift is referred to
* the input. The reset residual is TOPP - TOPN at the second sampling instant, after 2.5 cycles
* of track from a held MSB trial. The operating point at time zero (tracking) gives the reset
* switch's overdrive at VCMT.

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
XCMP topp topn clkc outp outn vbn pdi vddc 0 comparator
XHOLD outp outn comp compb vddc 0 srlatch
VCLKC clkc_src 0 {0 + 0}
RCLKC clkc_src clkc 100

* inputs: INP ramps up 400..500 ns and down 520..620 ns, is sampled at 1 V at 18 T and at 0 V at 33 T; INN = 1 V - INP
VINP inp_src 0 PWL(0 0 400n 0 500n 1.0 520n 1.0 620n 0 640n 0 641n 1.0 {30.6*tclk} 1.0 {30.6*tclk+1n} 0)
VINN inn_src 0 PWL(0 1.0 400n 1.0 500n 0 520n 0 620n 1.0 640n 1.0 641n 0 {30.6*tclk} 0 {30.6*tclk+1n} 1.0)
RINP inp_src inp 100
RINN inn_src inn 100
RINU inp_src inu 100

* unit tg with its cap, top plate held at 0.6 V
XSU inu bu vddd 0 vddd 0 tg
XCU tu bu cap_cmim w=4u l=4u mm_ok=1
VTU tu 0 {0.6 + 0}

* phases: track to 18 T, hold to 30.5 T, track to 33 T, hold to 45 T
VTRST trst_src 0 PWL(0 {vdd} {18*tclk} {vdd} {18*tclk+te} 0 {30.5*tclk} 0 {30.5*tclk+te} {vdd} {33*tclk} {vdd} {33*tclk+te} 0)
RTRST trst_src trst 100
VSMP smp_src 0 PWL(0 {vdd} {18.5*tclk} {vdd} {18.5*tclk+te} 0 {30.5*tclk} 0 {30.5*tclk+te} {vdd} {33.5*tclk} {vdd} {33.5*tclk+te} 0)
RSMP smp_src smp 100

* MSB trial from each SMP fall: DP = 1000000000, DN = 0111111111; all zero while tracking
VDT dt_src 0 PWL(0 0 {18.5*tclk} 0 {18.5*tclk+te} {vdd} {30.5*tclk} {vdd} {30.5*tclk+te} 0 {33.5*tclk} 0 {33.5*tclk+te} {vdd})
VDZ dz_src 0 {0 + 0}
RDP9 dt_src dp9 100
RDP dz_src dp 100
RDN9 dz_src dn9 100
RDN dt_src dn 100

XDP topp inp vcmt smp trst dp9 dp dp dp dp dp dp dp dp dp vref vddd 0 cdac
XDN topn inn vcmt smp trst dn9 dn dn dn dn dn dn dn dn dn vref vddd 0 cdac

.save v(topp) v(topn) v(inp) v(inu) v(bu) v(vcmt) v(xdp.b9) v(xdp.b8) v(xdp.b7) v(xdp.b6) v(xdp.b5) v(xdp.bx)

.control
* reset switch overdrive at VCMT while tracking (operating point at time zero: TRST high); the
* model gives vgs and vth of a PMOS as magnitudes
op
let vcmt_v = v(vcmt)
let rst_ov_n_mv = (@n.xdp.xrst.xmn.nsg13_lv_nmos[vgs] - @n.xdp.xrst.xmn.nsg13_lv_nmos[vth])*1000
let rst_ov_p_mv = (@n.xdp.xrst.xmp.nsg13_lv_pmos[vgs] - @n.xdp.xrst.xmp.nsg13_lv_pmos[vth])*1000
set vcmt_s = "$&vcmt_v"
set ovn_s = "$&rst_ov_n_mv"
set ovp_s = "$&rst_ov_p_mv"

tran 20p 1738.4n 0 20p

* tau at nine levels, rising ramp; index 4 is mid-scale
let tau = vector(9)
let tauu = vector(9)
let tauf = vector(9)
let skew = vector(9)
let bad = 0
let k = 0
foreach lv 0.05 0.15 0.25 0.35 0.5 0.65 0.75 0.85 0.95
  let tp = -999
  let tq = -999
  let tf = -999
  let t9 = -999
  let t8 = -999
  let t7 = -999
  let t6 = -999
  let t5 = -999
  let tx = -999
  let tuu = -999
  let t9f = -999
  meas tran tp when v(inp)=$lv rise=1 from=400n to=510n
  meas tran tq when v(inu)=$lv rise=1 from=400n to=510n
  meas tran t9 when v(xdp.b9)=$lv rise=1 from=400n to=510n
  meas tran t8 when v(xdp.b8)=$lv rise=1 from=400n to=510n
  meas tran t7 when v(xdp.b7)=$lv rise=1 from=400n to=510n
  meas tran t6 when v(xdp.b6)=$lv rise=1 from=400n to=510n
  meas tran t5 when v(xdp.b5)=$lv rise=1 from=400n to=510n
  meas tran tx when v(xdp.bx)=$lv rise=1 from=400n to=510n
  meas tran tuu when v(bu)=$lv rise=1 from=400n to=510n
  meas tran tf when v(inp)=$lv fall=1 from=515n to=630n
  meas tran t9f when v(xdp.b9)=$lv fall=1 from=515n to=630n
  let bad = bad + (tp eq -999) + (tq eq -999) + (t9 eq -999) + (t8 eq -999) + (t7 eq -999) + (t6 eq -999)
  let bad = bad + (t5 eq -999) + (tx eq -999) + (tuu eq -999) + (tf eq -999) + (t9f eq -999)
  let tau[k] = (16*(t9 - tp) + 8*(t8 - tp) + 4*(t7 - tp) + 2*(t6 - tp) + (t5 - tp) + (tx - tp))/32
  let skew[k] = abs(t9 - tx)
  let tauu[k] = tuu - tq
  let tauf[k] = t9f - tf
  let k = k + 1
end

* held MSB trials: one cycle after each sampling instant and 423 ns later; tops at the second instant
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
meas tran vs1 find v(inp) at=692.28n
meas tran vs2 find v(inp) at=1269.18n
meas tran p1 find v(topp) at=730.74n
meas tran p2 find v(topp) at=1153.80n
meas tran p3 find v(topp) at=1307.64n
meas tran p4 find v(topp) at=1730.70n
meas tran n1 find v(topn) at=730.74n
meas tran n2 find v(topn) at=1153.80n
meas tran n3 find v(topn) at=1307.64n
meas tran n4 find v(topn) at=1730.70n
meas tran pr find v(topp) at=1269.18n
meas tran nr find v(topn) at=1269.18n
let bad = bad + (vs1 eq -999) + (vs2 eq -999) + (p1 eq -999) + (p2 eq -999) + (p3 eq -999) + (p4 eq -999)
let bad = bad + (n1 eq -999) + (n2 eq -999) + (n3 eq -999) + (n4 eq -999) + (pr eq -999) + (nr eq -999)
if bad > 0
  echo "ERROR sampling: a measure failed"
  quit 1
end

let ns = 1e9
let lsb = 2.0/1024
let tau_0p05_ns = tau[0]*ns
let tau_0p25_ns = tau[2]*ns
let tau_0p5_ns = tau[4]*ns
let tau_0p75_ns = tau[6]*ns
let tau_0p95_ns = tau[8]*ns
let tau_max_ns = vecmax(tau)*ns
let tau_spread_ns = (vecmax(tau) - vecmin(tau))*ns
let tau_fall_max_ns = vecmax(tauf)*ns
let plate_skew_ns = vecmax(skew)*ns
let tg_tau_max_ns = vecmax(tauu)*ns
let tg_tau_spread_ns = (vecmax(tauu) - vecmin(tauu))*ns

* Tracking error estimate. Each side lags its input by tau(v) times the slope, and the input of
* the other side is 1 - v, so the differential lag is (tau(v) + tau(1 - v)) dv/dt. The mid-scale
* part 2 tau(0.5) is a fixed delay and no error; what is left, at -1 dBFS (0.4456 V a side) and
* 0.97 MHz, is taken at the levels 0.15 .. 0.35 that the sine crosses, in LSB (1.953 mV).
let amp = 0.5*10^(-1/20)
let omega = 2*pi*0.97e6
let e1 = abs(tau[1] + tau[7] - 2*tau[4])*omega*sqrt(amp^2 - 0.35^2)
let e2 = abs(tau[2] + tau[6] - 2*tau[4])*omega*sqrt(amp^2 - 0.25^2)
let e3 = abs(tau[3] + tau[5] - 2*tau[4])*omega*sqrt(amp^2 - 0.15^2)
let track_err_lsb = e1
if e2 > track_err_lsb
  let track_err_lsb = e2
end
if e3 > track_err_lsb
  let track_err_lsb = e3
end
let track_err_lsb = track_err_lsb/lsb

* droop of each top, referred to the input through the P side's alpha from the two samples
let alpha_s = (p3 - p1)/(vs1 - vs2)
let droop = vector(4)
let droop[0] = abs(p2 - p1)
let droop[1] = abs(p4 - p3)
let droop[2] = abs(n2 - n1)
let droop[3] = abs(n4 - n3)
let top_droop_lsb = vecmax(droop)/alpha_s/lsb
let reset_residual_lsb = abs(pr - nr)/alpha_s/lsb

echo "vcmt_v = $vcmt_s"
echo "rst_ov_n_mv = $ovn_s"
echo "rst_ov_p_mv = $ovp_s"
echo "tau_0p05_ns = $&tau_0p05_ns"
echo "tau_0p25_ns = $&tau_0p25_ns"
echo "tau_0p5_ns = $&tau_0p5_ns"
echo "tau_0p75_ns = $&tau_0p75_ns"
echo "tau_0p95_ns = $&tau_0p95_ns"
echo "tau_max_ns = $&tau_max_ns"
echo "tau_spread_ns = $&tau_spread_ns"
echo "tau_fall_max_ns = $&tau_fall_max_ns"
echo "plate_skew_ns = $&plate_skew_ns"
echo "tg_tau_max_ns = $&tg_tau_max_ns"
echo "tg_tau_spread_ns = $&tg_tau_spread_ns"
echo "track_err_lsb = $&track_err_lsb"
echo "alpha_s = $&alpha_s"
echo "top_droop_lsb = $&top_droop_lsb"
echo "reset_residual_lsb = $&reset_residual_lsb"
.endc
.end
