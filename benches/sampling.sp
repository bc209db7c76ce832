* sampling: tau of the bottom-plate sampling network against input level, tracking error estimate, TOP droop and reset residual

* Both cdac sides, as in the converter (one comparator on TOPP and TOPN, spice/bias.sp for VCMT),
* and a lone unit tg with its cap. INP ramps 0 -> 1 V at 10 mV/ns through 100 ohm while INN
* ramps down. The tau at a level is the delay from the INP pin crossing it to a plate crossing
* it; for the cdac it is the charge-weighted delay of the six sampled plates of the P side. The
* tracking error at -1 dBFS, 0.97 MHz is estimated from those taus (benches/lib/tau_fit.ctl).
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
let rst_ov_n_mv = (@n.xdp.xdrv.xrst.xmn.nsg13_lv_nmos[vgs] - @n.xdp.xdrv.xrst.xmn.nsg13_lv_nmos[vth])*1000
let rst_ov_p_mv = (@n.xdp.xdrv.xrst.xmp.nsg13_lv_pmos[vgs] - @n.xdp.xdrv.xrst.xmp.nsg13_lv_pmos[vth])*1000
set vcmt_s = "$&vcmt_v"
set ovn_s = "$&rst_ov_n_mv"
set ovp_s = "$&rst_ov_p_mv"

tran 20p 1738.4n 0 20p

source benches/lib/tau_fit.ctl

* held MSB trials: one cycle after each sampling instant and 423 ns later; tops at the second instant
let bad = tau_bad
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
