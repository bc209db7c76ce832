convert: the whole converter on DC inputs across full scale, transistors and RTL in d_cosim
* One warm-up conversion at 0 V after power-down release, then 20 DC inputs, each at the centre
* of a code: 0 V (511), within 3 codes of both ends (2, 1021), and both codes beside the
* multiples of 32 at 32, 128, 256, 384, 512, 640, 768, 896 and 992. The codes beside 256 and
* 768 lie half an LSB from the transitions where the DAC's and preamplifier's settling meet.
* Inputs change half a conversion after each sampling instant, so each is settled when sampled.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param tconv = {13*tclk}
* PD falls just after CLK rise 5; TRST falls at the 10th rise after that (Conversion control, section Timing)
.param tpd = {5n + 5*tclk + 0.5n}
.param ts0 = {5n + 15*tclk}
.param tedge = 10n

* DC inputs, Vdiff of each in V
.include tests/cases/convert_inputs.sp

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
+ {tk(17)} {vcm + v17/2} {tk(17) + tedge} {vcm + v18/2}
+ {tk(18)} {vcm + v18/2} {tk(18) + tedge} {vcm + v19/2}
+ {tk(19)} {vcm + v19/2} {tk(19) + tedge} {vcm + v20/2})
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
+ {tk(17)} {vcm - v17/2} {tk(17) + tedge} {vcm - v18/2}
+ {tk(18)} {vcm - v18/2} {tk(18) + tedge} {vcm - v19/2}
+ {tk(19)} {vcm - v19/2} {tk(19) + tedge} {vcm - v20/2})

.save v(vdda) v(inp) v(inn) v(xdut.trst_l) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.xana.topp) v(xdut.xana.topn) v(xdut.xana.xdacp.br) v(xdut.xana.xdacn.br)

.tran 100p {ts0 + 20*tconv + 12*tclk} 0 1n

.control
* trtol: XSPICE lowers it from 7 to 1 in a deck with A devices. At SPICE's own 7 every code is
* the same as at 3 at every corner, and the excursion's peak, read from the time points, moves by
* up to 0.63 mV (ff_hot) against a limit of 100 mV
set xtrtol=7
run
let nconv = 21
let vhalf = v(vdda)[0]/2
let vsup = v(vdda)[0]
let worst = 0
let worst_t = 0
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
  meas tran vp find v(inp) at=$&ts
  meas tran vn find v(inn) at=$&ts
  let ideal = floor(512*(vp - vn)/1.0 + 511.5)
  if ideal < 0
    let ideal = 0
  end
  if ideal > 1023
    let ideal = 1023
  end
  let err = abs(code - ideal)
  if err gt worst
    let worst = err
  end
  if ideal = 255 | ideal = 256 | ideal = 767 | ideal = 768
    if err gt worst_t
      let worst_t = err
    end
  end
  echo "input $&k: ideal $&ideal, code $&code"
  let k = k + 1
end

* node excursions past the rails over every conversion after wake-up
source benches/lib/node_excursion.ctl
if exc_mv < 0
  quit 1
end
echo "code_error_lsb = $&worst"
echo "transition_error_lsb = $&worst_t"
echo "node_excursion_mv = $&exc_mv"
echo "node_max_v = $&hi_v"
echo "node_min_v = $&lo_v"
quit 0
.endc
.end
