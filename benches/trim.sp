* trim: the offset trim's bit weights, step and range, referred to the input through the preamplifier's gain

.include spice/comparator.sp
.include spice/bias.sp

.options method=gear reltol=1e-4

* supplies, bias, latch in reset
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VPD pdi 0 {0 + 0}
* CLKC low for the operating points; the decision check clocks the latch once at 20 ns
VCLK clkc 0 PULSE(0 {vdd} 20n 100p 100p 10n 100n)
XBIAS iref pdi vbn vcmt vddb 0 bias

* tops at VCMT, the difference from VDIF
VDIF vdif 0 {0 + 0}
EINP inp vcmt vdif 0 0.5
EINN inn vcmt vdif 0 -0.5

* trim bits, set by the control section
VT6 trim6 0 {vdd}
VT5 trim5 0 {0 + 0}
VT4 trim4 0 {0 + 0}
VT3 trim3 0 {0 + 0}
VT2 trim2 0 {0 + 0}
VT1 trim1 0 {0 + 0}
VT0 trim0 0 {0 + 0}

XCMP inp inn clkc outp outn vbn pdi trim6 trim5 trim4 trim3 trim2 trim1 trim0 vddc 0 comparator

.control
set num_threads=1
* vectors made before the first op outlast its plot; figures between ops pass as variables
let ok = 1
let codes = vector(9)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let k = 0
while k < 6
  let codes[k+3] = 64 + 2^k
  let k = k + 1
end

* supply level for a bit at 1
op
let v1 = v(vddc)
if v1 < 1
  echo "ERROR supply not found"
  quit 1
end
set vh = $&v1

* preamplifier DC gain at mid-code, from +-0.25 mV at the input
alter VDIF dc = 0.25e-3
op
let d = 1e3*(v(xcmp.pa) - v(xcmp.pb))
set dgp = $&d
alter VDIF dc = -0.25e-3
op
let d = 1e3*(v(xcmp.pa) - v(xcmp.pb))
set dgn = $&d
alter VDIF dc = 0
let g = ($dgp - $dgn)/0.5e-3/1e3
if g > -1
  echo "ERROR preamplifier gain not measured"
  quit 1
end
set gs = $&g

* polarity by the decision: with INP = INN, code 127 must give OUTP and code 0 OUTN
alter VDIF dc = 0
let hv = 0.5*$vh
set hs = $&hv
foreach code 127 0
  if $code = 127
    alter VT6 dc = $vh
    alter VT5 dc = $vh
    alter VT4 dc = $vh
    alter VT3 dc = $vh
    alter VT2 dc = $vh
    alter VT1 dc = $vh
    alter VT0 dc = $vh
  else
    alter VT6 dc = 0
    alter VT5 dc = 0
    alter VT4 dc = 0
    alter VT3 dc = 0
    alter VT2 dc = 0
    alter VT1 dc = 0
    alter VT0 dc = 0
  end
  tran 20p 28n
  let op_hi = v(outp)[length(v(outp))-1] - $hs
  let on_hi = v(outn)[length(v(outn))-1] - $hs
  if $code = 127
    if op_hi < 0 | on_hi > 0
      echo "ERROR code 127 did not decide INP above INN"
      quit 1
    end
  else
    if op_hi > 0 | on_hi < 0
      echo "ERROR code 0 did not decide INN above INP"
      quit 1
    end
  end
end

* each code's input-referred position t, mV: PA - PB referred through the gain, then once more
* with the input set to null it, so the preamplifier is at balance; the gain is negative (INP drains PA)
let i = 0
while i < 9
  let c = codes[i]
  let b6 = $vh*(floor(c/64) - 2*floor(c/128))
  let b5 = $vh*(floor(c/32) - 2*floor(c/64))
  let b4 = $vh*(floor(c/16) - 2*floor(c/32))
  let b3 = $vh*(floor(c/8) - 2*floor(c/16))
  let b2 = $vh*(floor(c/4) - 2*floor(c/8))
  let b1 = $vh*(floor(c/2) - 2*floor(c/4))
  let b0 = $vh*(c - 2*floor(c/2))
  alter VT6 dc = $&b6
  alter VT5 dc = $&b5
  alter VT4 dc = $&b4
  alter VT3 dc = $&b3
  alter VT2 dc = $&b2
  alter VT1 dc = $&b1
  alter VT0 dc = $&b0
  alter VDIF dc = 0
  op
  let t = 1e3*(v(xcmp.pa) - v(xcmp.pb))/$gs
  set te = $&t
  * Near the range's ends, with a mismatch sample's offset added, the preamplifier is no longer
  * linear, so the null is refined until it is within a thousandth of the shift
  set nulled = 0
  repeat 6
    let vn = -1e-3*$te
    alter VDIF dc = $&vn
    op
    let r = 1e3*(v(xcmp.pa) - v(xcmp.pb))/$gs
    let t = $te + r
    set te = $&t
    if abs(r) < 1e-3*abs(t) + 1e-3
      set nulled = 1
      break
    end
  end
  if $nulled = 0
    echo "ERROR code $&c: the null did not settle in six steps"
    quit 1
  end
  let t = $te
  set tc{$&i} = $&t
  let i = i + 1
end

* positions against mid-code; bits 0..5 each alone about mid-code, bit 6 from code 0 to 64
let t0 = $tc0 - $tc1
let t127 = $tc2 - $tc1
let w = vector(7)
let w[0] = $tc3 - $tc1
let w[1] = $tc4 - $tc1
let w[2] = $tc5 - $tc1
let w[3] = $tc6 - $tc1
let w[4] = $tc7 - $tc1
let w[5] = $tc8 - $tc1
let w[6] = -t0

* each weight positive (a higher code acts as a more positive INP - INN) and within half of its
* binary share of the full range, so that a mismatch sample passes and a miswired bit does not
let unit = (t127 - t0)/127
let k = 0
while k < 7
  if w[k] <= 0
    echo "ERROR bit $&k: no shift, or the wrong polarity"
    let ok = 0
  end
  if w[k] < 0.5*unit*2^k | w[k] > 1.5*unit*2^k
    echo "ERROR bit $&k: weight not within half of its binary share"
    let ok = 0
  end
  let k = k + 1
end
if ok = 0
  quit 1
end

* widest step: at the code whose lowest zero bit is j, w_j less the bits below it
let smax = w[0]
let j = 1
while j < 7
  let below = 0
  let i = 0
  while i < j
    let below = below + w[i]
    let i = i + 1
  end
  let s = w[j] - below
  if s > smax
    let smax = s
  end
  let j = j + 1
end

* range about mid-code, the smaller side
let range = t127
if -t0 < range
  let range = -t0
end

let gpos = -$gs
echo "preamp_gain = $&gpos"
let w0 = w[0]
let w1 = w[1]
let w2 = w[2]
let w3 = w[3]
let w4 = w[4]
let w5 = w[5]
let w6 = w[6]
echo "trim_w0_mv = $&w0"
echo "trim_w1_mv = $&w1"
echo "trim_w2_mv = $&w2"
echo "trim_w3_mv = $&w3"
echo "trim_w4_mv = $&w4"
echo "trim_w5_mv = $&w5"
echo "trim_w6_mv = $&w6"
echo "trim_step_mv = $&w0"
echo "trim_step_max_mv = $&smax"
echo "trim_range_mv = $&range"
echo "trim_t0_mv = $&t0"
echo "trim_t127_mv = $&t127"
quit 0
.endc
.end
