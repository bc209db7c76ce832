* comp_delay: comparator decision delay against overdrive, after a 0.5 V opposite residue

* Wrong decisions at 0.1 mV are counted apart (small_overdrive_errors, a row of its own): with
* the trim at mid-code they lie within the comparator's offset and memory. Every other case must
* decide right.

.include spice/comparator.sp
.include spice/bias.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4

* supplies; comparator, decision latch and bias each have their own source
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VDDB vddb 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VPD pdsrc 0 {0 + 0}
RPD pdsrc pdi 100

* bias and common mode
XBIAS iref pdi vbn vcmt vddb 0 bias

* CLKC at 26 MHz, 100 ps edges, 100 ohm source; rise k at 20 ns + k T, fall 50 % point at 39.28 ns + k T
VCLK clksrc 0 PULSE(0 {vdd} 20n 100p 100p 19.13n 38.46n)
RCLK clksrc clkc 100

* differential input: at each CLKC fall a 0.5 V step of the opposite sign, then at the next fall the test
* overdrive (0.1, 1, 10, 100 mV), both signs; the test decision is taken at rise 2, 4, .. 16
VDIFF vdiff 0 PWL(0 0
+ 39.23n 0 39.33n -0.5
+ 77.69n -0.5 77.79n 1e-4
+ 116.15n 1e-4 116.25n 0.5
+ 154.61n 0.5 154.71n -1e-4
+ 193.07n -1e-4 193.17n -0.5
+ 231.53n -0.5 231.63n 1e-3
+ 269.99n 1e-3 270.09n 0.5
+ 308.45n 0.5 308.55n -1e-3
+ 346.91n -1e-3 347.01n -0.5
+ 385.37n -0.5 385.47n 1e-2
+ 423.83n 1e-2 423.93n 0.5
+ 462.29n 0.5 462.39n -1e-2
+ 500.75n -1e-2 500.85n -0.5
+ 539.21n -0.5 539.31n 0.1
+ 577.67n 0.1 577.77n 0.5
+ 616.13n 0.5 616.23n -0.1)

* DAC tops: 1 kohm and 0.5 pF a side, at VCMT. An input common mode vcm away from VREF/2 moves
* the tops by alpha (about 0.89) times the difference, the other way, during a conversion.
.param vcm = {0.5 + 0}
BSRCP srcp 0 V = v(vcmt) + {0.89*(0.5 - vcm)} + 0.5*v(vdiff)
BSRCN srcn 0 V = v(vcmt) + {0.89*(0.5 - vcm)} - 0.5*v(vdiff)
RSP srcp inp 1k
RSN srcn inn 1k
CTP inp 0 0.5p
CTN inn 0 0.5p

* comparator and its decision latch
* trim at mid-code (64)
XCMP inp inn clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
XSR outp outn q qb vddl 0 srlatch

.save v(vddc) v(clkc) v(outp) v(outn) v(xcmp.xa) v(xcmp.xb) i(VDDC)

.control
set num_threads=1
tran 10p 680n 0 20p

let vsup = v(vddc)
let half = 0.5*vsup[0]
let tper = 38.46e-9
let ok = 1

* case k: overdrive 0.1, 1, 10, 100 mV for k/2 = 0..3, sign sg[k] (+1: INP above INN), decided at CLKC rise 2k+2
let dl = vector(8)
let dlat = vector(8)
let sg = vector(8)
let k = 0
while k < 8
  let sg[k] = 1 - 2*(k - 2*floor(k/2))
  let k = k + 1
end

let small_wrong = 0
let k = 0
while k < 8
  let tr = 20e-9 + (2*k + 2)*tper
  let tw = tr - 1e-9
  let te = tr + 18e-9
  let tres = tr - tper
  let tc = -1
  let tx = -1
  let wr = 10
  let pres = -1
  let wres = 10
  let tl = -1
  if sg[k] > 0
    meas tran tc when v(clkc)=$&half rise=1 td=$&tw
    meas tran tx when v(outp)=$&half rise=1 td=$&tw
    meas tran tl when v(xcmp.xa)=$&half fall=1 td=$&tw
    meas tran wr max v(outn) from=$&tw to=$&te
    meas tran pres max v(outn) from=$&tres to=$&tw
    meas tran wres max v(outp) from=$&tres to=$&tw
  else
    meas tran tc when v(clkc)=$&half rise=1 td=$&tw
    meas tran tx when v(outn)=$&half rise=1 td=$&tw
    meas tran tl when v(xcmp.xb)=$&half fall=1 td=$&tw
    meas tran wr max v(outp) from=$&tw to=$&te
    meas tran pres max v(outp) from=$&tres to=$&tw
    meas tran wres max v(outn) from=$&tres to=$&tw
  end
  let dr = tx - tc
  let bad = 0
  if tc < 0 | tx < 0 | dr > 18e-9
    echo "case $&k: no decision within the half period"
    let bad = 1
  end
  if wr > half
    echo "case $&k: wrong output rose at the test decision"
    let bad = 1
  end
  if pres < half | wres > half
    echo "ERROR case $&k: the 0.5 V residue decision before the test was wrong"
    let ok = 0
  end
  if bad = 0 & (tl < tc | tl > tx)
    echo "ERROR case $&k: latch node crossing not found"
    let ok = 0
  end
  * A 0.1 mV case that decides wrongly is counted (small_overdrive_errors), since it lies within
  * the comparator's offset and memory; any other case is a failure of the bench.
  if bad = 1 & k < 2
    let small_wrong = small_wrong + 1
  end
  if bad = 1 & k ge 2
    echo "ERROR case $&k: no right decision"
    let ok = 0
  end
  let dl[k] = dr
  let dlat[k] = tl - tc
  let k = k + 1
end

if ok = 0
  quit 1
end

* worse polarity of each overdrive
let dw = vector(4)
let j = 0
while j < 4
  let dw[j] = dl[2*j]
  if dl[2*j+1] > dl[2*j]
    let dw[j] = dl[2*j+1]
  end
  let j = j + 1
end
let d01 = 1e9*dw[0]
let d1 = 1e9*dw[1]
let d10 = 1e9*dw[2]
let d100 = 1e9*dw[3]

* latch and buffer shares of the worse 1 mV case; effective regeneration time constant from
* the delay's growth between 1 mV and 0.1 mV
let kw = 2
if dl[3] > dl[2]
  let kw = 3
end
let tlat = 1e9*dlat[kw]
let tbuf = 1e9*(dl[kw] - dlat[kw])
let taul = 1e3*(d01 - d1)/ln(10)

* mean comparator supply current over the 16 decisions (preamp, latch and buffer)
let qc = 1
meas tran qc integ i(VDDC) from=58.46n to=673.82n
if qc > 0
  echo "ERROR supply current not measured"
  quit 1
end
echo "delay_ns = $&d1"
echo "small_overdrive_errors = $&small_wrong"
if small_wrong = 0
  echo "delay_0p1mv_ns = $&d01"
  echo "tau_latch_ps = $&taul"
end
echo "delay_10mv_ns = $&d10"
echo "delay_100mv_ns = $&d100"
let icmp = -1e6*qc/615.36e-9
echo "i_comp_ua = $&icmp"
echo "t_latch_ns = $&tlat"
echo "t_buffer_ns = $&tbuf"
quit 0
.endc
.end
