* dac_weights: DNL and INL from known bit weights, through the piece that the dac_weights bench sources

* Expected figures are worked by hand for the endpoint fit: lsb = (level[1023] - level[1]) / 1022.
* A step with lowest clear bit j below it changes the level by w_j - (w_(j-1) + ... + w_0).

* batch mode wants a circuit and an analysis run
R1 a 0 1
.tran 1n 2n

.control
run
let ideal = vector(10)
let place = 1
let k = 0
while k lt 10
  let ideal[k] = place
  let place = 2*place
  let k = k + 1
end

* ideal binary weights, in volts of 1.7 mV an LSB: no DNL, no INL, weights back in LSB
let weight = 1.7e-3*ideal
source benches/lib/dnl_from_weights.ctl
if weights_ok eq 1
  let err = vecmax(abs(weight_lsb - ideal))
  if (dnl_max lt 1e-9) & (inl_max lt 1e-9) & (err lt 1e-9)
    echo "case ideal: pass"
  else
    echo "case ideal: fail (dnl_max $&dnl_max, inl_max $&inl_max, weight error $&err LSB)"
  end
else
  echo "case ideal: fail (weights refused)"
end

* MSB 2 LSB short: lsb = 1020/1022; code 511 is -1 wide (DNL -1 - 1022/1020), INL +1 at
* code 511 and -1022/1020 at code 512
let weight = 1*ideal
let weight[9] = 510
source benches/lib/dnl_from_weights.ctl
if weights_ok eq 1
  let want = -1 - 1022/1020
  let bad = (abs(dnl[510] - want) gt 1e-6) + (abs(dnl_max + want) gt 1e-6)
  let bad = bad + (abs(inl[510] - 1) gt 1e-6) + (abs(inl[511] + 1022/1020) gt 1e-6)
  let bad = bad + (abs(inl_max - 1022/1020) gt 1e-6) + (abs(weight_lsb[9] - 511) gt 1e-6)
  if bad eq 0
    echo "case msb_short: pass"
  else
    let got_dnl = dnl[510]
    echo "case msb_short: fail (DNL at 511 $&got_dnl, dnl_max $&dnl_max, inl_max $&inl_max)"
  end
else
  echo "case msb_short: fail (weights refused)"
end

* bit order reversed: the level of code c is c bit-reversed, lsb = (1023 - 512)/1022 = 0.5, and
* the step from 511 (level 1022) to 512 (level 1) gives DNL -1021/0.5 - 1 = -2043
let weight = vector(10)
let k = 0
while k lt 10
  let weight[k] = ideal[9 - k]
  let k = k + 1
end
source benches/lib/dnl_from_weights.ctl
if weights_ok eq 1
  if abs(dnl_max - 2043) lt 1e-6
    echo "case order_reversed: pass"
  else
    echo "case order_reversed: fail (dnl_max $&dnl_max, want 2043)"
  end
else
  echo "case order_reversed: fail (weights refused)"
end

* bits 9 and 8 swapped: lsb = 1; the step 511 -> 512 is 256 - 767 (DNL -512), INL +256 at 256
let weight = 1*ideal
let weight[9] = 256
let weight[8] = 512
source benches/lib/dnl_from_weights.ctl
if weights_ok eq 1
  let bad = (abs(dnl[510] + 512) gt 1e-6) + (abs(dnl_max - 512) gt 1e-6) + (abs(inl_max - 256) gt 1e-6)
  if bad eq 0
    echo "case order_swapped: pass"
  else
    echo "case order_swapped: fail (dnl_max $&dnl_max, inl_max $&inl_max)"
  end
else
  echo "case order_swapped: fail (weights refused)"
end

* worst high: w9 + 0.3, w8 - 0.3, w2 + 0.2, w1 - 0.2 keep lsb = 1. DNL: +0.6 at 511, +0.4 at 3,
* -0.2 at 1, -0.3 at 255; INL at most 0.5 (code 516 and code 258)
let weight = 1*ideal
let weight[9] = 512.3
let weight[8] = 255.7
let weight[2] = 4.2
let weight[1] = 1.8
source benches/lib/dnl_from_weights.ctl
if weights_ok eq 1
  let bad = (abs(dnl_max - 0.6) gt 1e-6) + (abs(dnl[510] - 0.6) gt 1e-6) + (abs(dnl[2] - 0.4) gt 1e-6)
  let bad = bad + (abs(dnl[254] + 0.3) gt 1e-6) + (abs(inl_max - 0.5) gt 1e-6)
  if bad eq 0
    echo "case worst_high: pass"
  else
    echo "case worst_high: fail (dnl_max $&dnl_max, want 0.6; inl_max $&inl_max, want 0.5)"
  end
else
  echo "case worst_high: fail (weights refused)"
end

* worst low, first in code: w9 - 0.3, w8 + 0.3, w2 - 0.4, w1 + 0.4. DNL: +0.4 at 1, -0.8 at 3,
* +0.3 at 255, -0.6 at 511; INL at most 0.7
let weight = 1*ideal
let weight[9] = 511.7
let weight[8] = 256.3
let weight[2] = 3.6
let weight[1] = 2.4
source benches/lib/dnl_from_weights.ctl
if weights_ok eq 1
  let bad = (abs(dnl_max - 0.8) gt 1e-6) + (abs(dnl[2] + 0.8) gt 1e-6) + (abs(dnl[510] + 0.6) gt 1e-6)
  let bad = bad + (abs(dnl[0] - 0.4) gt 1e-6) + (abs(inl_max - 0.7) gt 1e-6)
  if bad eq 0
    echo "case worst_low: pass"
  else
    echo "case worst_low: fail (dnl_max $&dnl_max, want 0.8; inl_max $&inl_max, want 0.7)"
  end
else
  echo "case worst_low: fail (weights refused)"
end

* a measure that failed leaves -999; the figures must not keep the last case's values
let weight = 1*ideal
let weight[4] = -999
source benches/lib/dnl_from_weights.ctl
if (weights_ok eq 0) & (dnl_max gt 1e8) & (inl_max gt 1e8)
  echo "case missing: pass"
else
  echo "case missing: fail (weights_ok $&weights_ok, dnl_max $&dnl_max)"
end

* nine weights
let weight = vector(9) + 1
source benches/lib/dnl_from_weights.ctl
if (weights_ok eq 0) & (dnl_max gt 1e8)
  echo "case nine_weights: pass"
else
  echo "case nine_weights: fail (weights_ok $&weights_ok)"
end

* garbled: a zero, a sign flipped, an overflow
let weight = 1*ideal
let weight[6] = 0
source benches/lib/dnl_from_weights.ctl
let refused = weights_ok eq 0
let weight = 1*ideal
let weight[2] = -4
source benches/lib/dnl_from_weights.ctl
let refused = refused + (weights_ok eq 0)
let weight = 1*ideal
let weight[0] = 1e31
source benches/lib/dnl_from_weights.ctl
let refused = refused + (weights_ok eq 0)
if refused eq 3
  echo "case garbled: pass"
else
  echo "case garbled: fail (refused $&refused of 3)"
end
.endc
.end
