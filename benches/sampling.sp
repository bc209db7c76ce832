* sampling: tau of the bottom-plate sampling network against input level and the tracking error estimate

* Both cdac sides, as in the converter (one comparator on TOPP and TOPN, spice/bias.sp for VCMT),
* and a lone unit tg with its cap. INP ramps 0 -> 1 V at 10 mV/ns through 100 ohm while INN
* ramps down. The tau at a level is the delay from the INP pin crossing it to a plate crossing
* it; for the cdac it is the charge-weighted delay of the six sampled plates of the P side. The
* tracking error at -1 dBFS, 0.97 MHz is estimated from those taus (benches/lib/tau_fit.ctl).
* The operating point at time zero (tracking) gives the reset switch's overdrive at VCMT. The
* transient starts from that operating point, so the ramps start after 20 ns and the run ends
* 20 ns after the falling ramp. The top plate's hold and reset residual are the top_hold bench's.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4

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

* inputs: INP ramps up 20..120 ns and down 140..240 ns; INN = 1 V - INP
VINP inp_src 0 PWL(0 0 20n 0 120n 1.0 140n 1.0 240n 0)
VINN inn_src 0 PWL(0 1.0 20n 1.0 120n 0 140n 0 240n 1.0)
RINP inp_src inp 100
RINN inn_src inn 100
RINU inp_src inu 100

* unit tg with its cap, top plate held at 0.6 V
XSU inu bu vddd 0 vddd 0 tg
XCU tu bu cap_cmim w=4u l=4u mm_ok=1
VTU tu 0 {0.6 + 0}

* phases: tracking throughout, TRST and SMP high, every bit zero
VTRST trst_src 0 {vdd}
RTRST trst_src trst 100
VSMP smp_src 0 {vdd}
RSMP smp_src smp 100
VDZ dz_src 0 {0 + 0}
RDP9 dz_src dp9 100
RDP dz_src dp 100
RDN9 dz_src dn9 100
RDN dz_src dn 100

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

tran 20p 260n 0 20p

source benches/lib/tau_fit.ctl
if tau_bad > 0
  echo "ERROR sampling: $&tau_bad tau measures failed"
  quit 1
end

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
.endc
.end
