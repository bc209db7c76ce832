overrange: the whole converter on inputs up to 20 % past full scale, transistors and RTL in d_cosim
* Outside CI (make overrange). One warm-up conversion at 0 V after power-down release, then six
* groups of three inputs (tests/cases/overrange_inputs.sp): an ordinary input, one 5, 10 or 20 %
* past full scale on either side, an ordinary input. Inputs change half a conversion after each
* sampling instant, so an input past full scale arrives during the conversion of the ordinary
* input before it, taking one side below VSS and the other above VREF while that conversion's bits
* are decided. Each code is judged against the ideal code of the input at its sampling instant,
* clamped to 0 and 1023. Prints the codes past full scale that do not clamp, the largest error of
* the conversions in progress and of the conversions after, how far TOPP, TOPN and both bridge
* nodes go past VSS or VDDA, and the range of each input side.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param tconv = {13*tclk}
* PD falls just after CLK rise 5; TRST falls at the 10th rise after that (Conversion control, section Timing)
.param tpd = {5n + 5*tclk + 0.5n}
.param ts0 = {5n + 15*tclk}
.param tedge = 10n

* inputs, Vdiff of each in V
.include tests/cases/overrange_inputs.sp

VVDD vdd_l 0 {vddl}
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk})
VPD pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)
VCAL cal_src 0 {0 + 0}

* differential input about the 0.5 V common mode; input k holds from ts(k-1) + tconv/2
.param vcm = {0.5 + 0}
.func tk(k) {ts0 + tconv/2 + k*tconv}
VINP inp_src 0 pwl(0 {vcm + v0/2}
+ {tk(0)} {vcm + v0/2} {tk(0) + tedge} {vcm + v1/2}
+ {tk(1)} {vcm + v1/2} {tk(1) + tedge} {vcm + v2/2}
+ {tk(2)} {vcm + v2/2} {tk(2) + tedge} {vcm + v3/2}
+ {tk(3)} {vcm + v3/2} {tk(3) + tedge} {vcm + v4/2}
+ {tk(4)} {vcm + v4/2} {tk(4) + tedge} {vcm + v5/2}
+ {tk(5)} {vcm + v5/2} {tk(5) + tedge} {vcm + v6/2}
+ {tk(6)} {vcm + v6/2} {tk(6) + tedge} {vcm + v7/2}
+ {tk(7)} {vcm + v7/2} {tk(7) + tedge} {vcm + v8/2}
+ {tk(8)} {vcm + v8/2} {tk(8) + tedge} {vcm + v9/2}
+ {tk(9)} {vcm + v9/2} {tk(9) + tedge} {vcm + v10/2}
+ {tk(10)} {vcm + v10/2} {tk(10) + tedge} {vcm + v11/2}
+ {tk(11)} {vcm + v11/2} {tk(11) + tedge} {vcm + v12/2}
+ {tk(12)} {vcm + v12/2} {tk(12) + tedge} {vcm + v13/2}
+ {tk(13)} {vcm + v13/2} {tk(13) + tedge} {vcm + v14/2}
+ {tk(14)} {vcm + v14/2} {tk(14) + tedge} {vcm + v15/2}
+ {tk(15)} {vcm + v15/2} {tk(15) + tedge} {vcm + v16/2}
+ {tk(16)} {vcm + v16/2} {tk(16) + tedge} {vcm + v17/2}
+ {tk(17)} {vcm + v17/2} {tk(17) + tedge} {vcm + v18/2})
VINN inn_src 0 pwl(0 {vcm - v0/2}
+ {tk(0)} {vcm - v0/2} {tk(0) + tedge} {vcm - v1/2}
+ {tk(1)} {vcm - v1/2} {tk(1) + tedge} {vcm - v2/2}
+ {tk(2)} {vcm - v2/2} {tk(2) + tedge} {vcm - v3/2}
+ {tk(3)} {vcm - v3/2} {tk(3) + tedge} {vcm - v4/2}
+ {tk(4)} {vcm - v4/2} {tk(4) + tedge} {vcm - v5/2}
+ {tk(5)} {vcm - v5/2} {tk(5) + tedge} {vcm - v6/2}
+ {tk(6)} {vcm - v6/2} {tk(6) + tedge} {vcm - v7/2}
+ {tk(7)} {vcm - v7/2} {tk(7) + tedge} {vcm - v8/2}
+ {tk(8)} {vcm - v8/2} {tk(8) + tedge} {vcm - v9/2}
+ {tk(9)} {vcm - v9/2} {tk(9) + tedge} {vcm - v10/2}
+ {tk(10)} {vcm - v10/2} {tk(10) + tedge} {vcm - v11/2}
+ {tk(11)} {vcm - v11/2} {tk(11) + tedge} {vcm - v12/2}
+ {tk(12)} {vcm - v12/2} {tk(12) + tedge} {vcm - v13/2}
+ {tk(13)} {vcm - v13/2} {tk(13) + tedge} {vcm - v14/2}
+ {tk(14)} {vcm - v14/2} {tk(14) + tedge} {vcm - v15/2}
+ {tk(15)} {vcm - v15/2} {tk(15) + tedge} {vcm - v16/2}
+ {tk(16)} {vcm - v16/2} {tk(16) + tedge} {vcm - v17/2}
+ {tk(17)} {vcm - v17/2} {tk(17) + tedge} {vcm - v18/2})

.save v(vdda) v(inp) v(inn) v(xdut.trst_l) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.xana.topp) v(xdut.xana.topn) v(xdut.xana.xdacp.br) v(xdut.xana.xdacn.br)
+ v(xdut.xana.xdacp.b9) v(xdut.xana.xdacp.b8) v(xdut.xana.xdacp.b7) v(xdut.xana.xdacp.b6)
+ v(xdut.xana.xdacp.b5) v(xdut.xana.xdacp.bx)
+ v(xdut.xana.xdacn.b9) v(xdut.xana.xdacn.b8) v(xdut.xana.xdacn.b7) v(xdut.xana.xdacn.b6)
+ v(xdut.xana.xdacn.b5) v(xdut.xana.xdacn.bx)

.tran 100p {ts0 + 18*tconv + 12*tclk} 0 1n

.control
run
let nconv = 19
let vhalf = v(vdda)[0]/2
let vsup = v(vdda)[0]
let clamp_errors = 0
let worst_in = 0
let worst_next = 0
let k = 1
while k < nconv
  let n = k + 1
  let ts = -1
  meas tran ts when v(xdut.trst_l)=$&vhalf fall=$&n
  let drdy_rise = n
  source benches/lib/read_code.ctl
  if ts < 0 | code < 0
    echo "ERROR: conversion $&k: no sampling instant or no code"
    quit 1
  end
  if tr < ts
    echo "ERROR: conversion $&k: DRDY came before its sampling instant"
    quit 1
  end
  let vp = -999
  let vn = -999
  meas tran vp find v(inp) at=$&ts
  meas tran vn find v(inn) at=$&ts
  if vp eq -999 | vn eq -999
    echo "ERROR: conversion $&k: no input at its sampling instant"
    quit 1
  end
  let ideal = floor(512*(vp - vn)/1.0 + 511.5)
  if ideal < 0
    let ideal = 0
  end
  if ideal > 1023
    let ideal = 1023
  end
  let err = abs(code - ideal)
  * place in its group of three: 1 in progress, 2 past full scale, 0 after
  let place = k - 3*floor(k/3)
  if place = 2
    if abs(vp - vn) lt 1
      echo "ERROR: conversion $&k is not past full scale"
      quit 1
    end
    let clamp_errors = clamp_errors + (err gt 0)
    echo "input $&k past full scale, $&vp V and $&vn V: ideal $&ideal, code $&code"
  end
  if place = 1
    if err gt worst_in
      let worst_in = err
    end
    echo "input $&k in progress: ideal $&ideal, code $&code"
  end
  if place = 0
    if err gt worst_next
      let worst_next = err
    end
    echo "input $&k after: ideal $&ideal, code $&code"
  end
  let k = k + 1
end

* node excursions past the rails over every conversion after wake-up
source benches/lib/node_excursion.ctl
if exc_mv < 0
  quit 1
end
meas tran inp_min min v(inp)
meas tran inp_max max v(inp)
meas tran inn_min min v(inn)
meas tran inn_max max v(inn)
let in_min = inp_min
if inn_min lt in_min
  let in_min = inn_min
end
let in_max = inp_max
if inn_max gt in_max
  let in_max = inn_max
end
echo "clamp_errors = $&clamp_errors"
echo "in_progress_error_lsb = $&worst_in"
echo "next_error_lsb = $&worst_next"
echo "node_excursion_mv = $&exc_mv"
echo "node_max_v = $&hi_v"
echo "node_min_v = $&lo_v"
echo "input_min_v = $&in_min"
echo "input_max_v = $&in_max"
quit 0
.endc
.end
