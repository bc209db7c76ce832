hold_leak: the shift of a held sample while one input goes below VSS and the other past VDDA
* Outside CI (make overrange). Both cdac sides with the comparator and bias as in the converter.
* INP is sampled at 1 V and INN at 0 V (full scale), then held with DP at 1023 and DN at 0, so
* both tops stay near VCMT, every sampled P plate sits on VREF through its driver's PMOS (the
* larger shift, from the larger drain-source voltage across the off switch) and every N plate on
* VSS. INP then steps to 0 V, the edge of the range, and on to 50 and 100 mV below VSS (10 and 20 % past full
* scale about the 0.5 V common mode) while INN steps to VREF and 50 and 100 mV past it. With its
* gate on VSS, a sampling switch's NMOS whose input side is below VSS has a positive
* gate-source voltage and passes a current from its plate to the pin, which only the plate's
* driver holds; past VDDA, the PMOS does the same. Each step's shift of TOPP - TOPN, taken 20 ns
* either side of it (the floating top's own droop over that time is negligible), is referred
* to the input by one LSB: 1/256 of TOPP's step when DP9 falls with the input back at the edge.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4
.param te=80p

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

* inputs: full scale to 200 ns, then the other edge of the range from 250 ns, 50 mV past them from
* 350 ns, 100 mV past them from 450 ns, back to the edges from 550 ns
VINP inp_src 0 PWL(0 1.0 200n 1.0 250n 0 350n 0 355n -0.05 450n -0.05 455n -0.1 550n -0.1 555n 0)
VINN inn_src 0 PWL(0 0 200n 0 250n 1.0 350n 1.0 355n 1.05 450n 1.05 455n 1.1 550n 1.1 555n 1.0)
RINP inp_src inp 100
RINN inn_src inn 100

* phases: track to 100 ns, then hold
VTRST trst_src 0 PWL(0 {vdd} 100n {vdd} {100n+te} 0)
RTRST trst_src trst 100
VSMP smp_src 0 PWL(0 {vdd} 110n {vdd} {110n+te} 0)
RSMP smp_src smp 100

* held code from 120 ns: DP = 1023, DN = 0; DP9 falls at 600 ns
VDP9 dp9_src 0 PWL(0 0 120n 0 {120n+te} {vdd} 600n {vdd} {600n+te} 0)
VDP dp_src 0 PWL(0 0 120n 0 {120n+te} {vdd})
VDN dn_src 0 {0 + 0}
RDP9 dp9_src dp9 100
RDP dp_src dp 100
RDN dn_src dn 100

XDP topp inp vcmt smp trst dp9 dp dp dp dp dp dp dp dp dp vref vddd 0 cdac
XDN topn inn vcmt smp trst dn dn dn dn dn dn dn dn dn dn vref vddd 0 cdac

.save v(topp) v(topn) v(inp) v(inn)

.control
tran 100p 680n 0 100p
* TOPP and TOPN 20 ns before and 25 ns after each step, and either side of DP9's fall
let times = vector(6)
let times[0] = 330n
let times[1] = 380n
let times[2] = 430n
let times[3] = 480n
let times[4] = 590n
let times[5] = 660n
let tp = vector(6)
let tn = vector(6)
let bad = 0
let i = 0
while i < 6
  let at = times[i]
  let p = -999
  let n = -999
  meas tran p find v(topp) at=$&at
  meas tran n find v(topn) at=$&at
  if p eq -999 | n eq -999
    let bad = bad + 1
  end
  let tp[i] = p
  let tn[i] = n
  let i = i + 1
end
if bad > 0
  echo "ERROR hold_leak: a measure failed"
  quit 1
end
* one LSB of TOPP - TOPN: DP9's weight on TOPP is 256 LSB of the differential input
let lsb_v = (tp[4] - tp[5])/256
if lsb_v le 0
  echo "ERROR hold_leak: TOPP did not fall with DP9"
  quit 1
end
let d = tp - tn
let shift_10pct_lsb = (d[1] - d[0])/lsb_v
let shift_20pct_lsb = shift_10pct_lsb + (d[3] - d[2])/lsb_v
let topp_shift_20pct_mv = ((tp[1] - tp[0]) + (tp[3] - tp[2]))*1000
let topn_shift_20pct_mv = ((tn[1] - tn[0]) + (tn[3] - tn[2]))*1000
let lsb_mv = lsb_v*1000
echo "lsb_mv = $&lsb_mv"
echo "shift_10pct_lsb = $&shift_10pct_lsb"
echo "shift_20pct_lsb = $&shift_20pct_lsb"
echo "topp_shift_20pct_mv = $&topp_shift_20pct_mv"
echo "topn_shift_20pct_mv = $&topn_shift_20pct_mv"
quit 0
.endc
.end
