decision_hold: the decision latch keeps COMP through the comparator's reset
* The control reads COMP at the CLK fall on which the comparator's latch resets. The SR latch
* after the comparator must keep the decision from a few ns after CLKC rises until the next
* decision. Twelve decisions of alternating sign at 2 mV; at each one COMP (at VDD level, after
* the level shifter back to the logic) must be right from 4 ns after CLKC rises to the next
* CLKC rise, through the CLKC fall.

.include spice/comparator.sp
.include spice/bias.sp
.include spice/srlatch.sp
.include spice/lvlshift.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n

* logic supply, the analog one unless a run sets it apart
.param vddl = {vdd}
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
VIREFSUP irefsup 0 {1.2 + 0}
IIREF irefsup iref 10u
VPD pdi 0 {0 + 0}
XBIAS iref pdi vbn vcmt vdda 0 bias

* CLKC through the phase level shifter, as in the macro
VCLK clk_src 0 pulse(0 {vddl} 20n 100p 100p {tclk/2 - 100p} {tclk})
RCLK clk_src clk_l 50
XLCLK clk_l clkc vddl vdda 0 lvlshift wn=2u wp=4u

* DAC tops: the input flips sign at each CLKC fall, +-2 mV about VCMT, behind 1 kohm and 0.5 pF
VDIFF vdiff 0 pulse(-2m 2m {20n + tclk/2} 100p 100p {tclk - 100p} {2*tclk})
BSRCP srcp 0 V = v(vcmt) + 0.5*v(vdiff)
BSRCN srcn 0 V = v(vcmt) - 0.5*v(vdiff)
RSP srcp inp 1k
RSN srcn inn 1k
CTP inp 0 0.5p
CTN inn 0 0.5p

* trim at mid-code (64)
XCMP inp inn clkc outp outn vbn pdi vdda 0 0 0 0 0 0 vdda 0 comparator
XHOLD outp outn comp compb vdda 0 srlatch
XLCOMP comp comp_l vdda vddl 0 lvlshift
CCOMP comp_l 0 5f

.save v(vdda) v(vddl) v(clk_l) v(clkc) v(comp_l) v(vdiff)
.tran 50p {20n + 14*tclk} 0 200p

.control
run
let vhalf = v(vddl)[0]/2
let errors = 0
let k = 1
while k le 12
  let tr = 20e-9 + k*38.461538e-9
  let t1 = tr + 4e-9
  let t2 = tr + 38.461538e-9 - 0.5e-9
  meas tran sgn find v(vdiff) at=$&tr
  meas tran cmin min v(comp_l) from=$&t1 to=$&t2
  meas tran cmax max v(comp_l) from=$&t1 to=$&t2
  if sgn gt 0
    if cmin lt vhalf
      let errors = errors + 1
    end
  else
    if cmax gt vhalf
      let errors = errors + 1
    end
  end
  let k = k + 1
end
echo "hold_errors = $&errors"

* CLKC port to COMP port: logic-level CLKC rise to COMP's change, both at VDD/2
let dmax = 0
let dmin = 1
let k = 1
while k le 12
  let ts = 20e-9 + k*38.461538e-9 - 1e-9
  let tdec = -1
  meas tran tdec trig v(clk_l) val=$&vhalf rise=1 td=$&ts targ v(comp_l) val=$&vhalf cross=1 td=$&ts
  * a failed measure keeps its old value
  if tdec le 0 or tdec ge 19e-9
    echo "ERROR: no COMP change after decision $&k"
    quit 1
  end
  if tdec gt dmax
    let dmax = tdec
  end
  if tdec lt dmin
    let dmin = tdec
  end
  let k = k + 1
end
let comp_path_ns = dmax*1e9
let comp_path_min_ns = dmin*1e9
echo "comp_path_ns = $&comp_path_ns"
echo "comp_path_min_ns = $&comp_path_min_ns"
quit 0
.endc
.end
