* comp_offset: comparator input offset of one mismatch sample, by bisection on the decision

.include spice/comparator.sp
.include spice/bias.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4

.param vos = 0

* supplies and reference current
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VPD pdsrc 0 {0 + 0}
RPD pdsrc pdi 100

* bias and common mode
XBIAS iref pdi vbn vcmt vddb 0 bias

* CLKC at 26 MHz, 100 ps edges, 100 ohm source; rises at 10 ns and 48.46 ns
VCLK clksrc 0 PULSE(0 {vdd} 10n 100p 100p 19.13n 38.46n)
RCLK clksrc clkc 100

* DAC tops: 1 kohm and 0.5 pF a side, INP - INN = vos about VCMT
BSRCP srcp 0 V = v(vcmt) + 0.5*vos
BSRCN srcn 0 V = v(vcmt) - 0.5*vos
RSP srcp inp 1k
RSN srcn inn 1k
CTP inp 0 0.5p
CTN inn 0 0.5p

* comparator and its decision latch
XCMP inp inn clkc outp outn vbn pdi vddc 0 comparator
XSR outp outn q qb vddc 0 srlatch

.save v(vddc) v(outp) v(outn)

.control
set num_threads=1

* each step: two CLKC cycles at a fixed input; the second decision is read 15 ns after its rise
* d = +1: OUTP rose (the input is above the offset), -1: OUTN rose. The search state lives in
* the const plot, and each step's transient is destroyed after it is read.
setplot const
let lo = -40e-3
let hi = 40e-3
let ok = 1
let n = 0
while n < 13
  let x = 0.5*(lo + hi)
  if n = 0
    let x = lo
  end
  if n = 1
    let x = hi
  end
  alterparam vos = $&x
  reset
  tran 20p 64n 0 50p
  let vp = -1
  let vn = -1
  meas tran vp find v(outp) at=63.5n
  meas tran vn find v(outn) at=63.5n
  let vsup = v(vddc)
  let half = 0.5*vsup[0]
  let d = 0
  if vp > half & vn < 0.1*half & vn >= 0
    let d = 1
  end
  if vn > half & vp < 0.1*half & vp >= 0
    let d = -1
  end
  set dstep = "$&d"
  setplot const
  destroy all
  let d = $dstep
  if d = 0
    echo "ERROR no clean decision at input $&x V"
    let ok = 0
    break
  end
  if n = 0 & d > 0
    echo "ERROR offset below -40 mV"
    let ok = 0
    break
  end
  if n = 1 & d < 0
    echo "ERROR offset above +40 mV"
    let ok = 0
    break
  end
  if n > 1 & d > 0
    let hi = x
  end
  if n > 1 & d < 0
    let lo = x
  end
  let n = n + 1
end

if ok = 0
  quit 1
end

* 11 halvings of 80 mV leave a 39 uV bracket
let offset = 1e3*0.5*(lo + hi)
let bracket = 1e6*(hi - lo)
echo "offset_mv = $&offset"
echo "offset_bracket_uv = $&bracket"
quit 0
.endc
.end
