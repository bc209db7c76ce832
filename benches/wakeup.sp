wakeup: power-down release to the first conversion within 2 LSB of its settled code
* The converter sits in power-down for 1 us, settled, with a DC input at +0.75 of full scale.
* PD falls 0.5 ns after a CLK rise, the worst phase for the synchroniser. Twelve conversions
* follow; the settled code is the median of conversions 8 to 12.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param tpd = {5n + 26*tclk + 0.5n}
.param vd = 0.75
.param vcm = {0.5 + 0}

VVDD vdd_l 0 {vddl}
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk})
VPD pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)
VINP inp_src 0 {vcm + vd/2}
VINN inn_src 0 {vcm - vd/2}

.save v(vdda) v(pd) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.tran 100p {tpd + 21*tclk + 11*13*tclk + 2*tclk} 0 1n

.control
run
let vhalf = v(vdda)[0]/2
meas tran tpdf when v(pd)=$&vhalf fall=1
let codes = vector(13)
let times = vector(13)
let k = 1
while k le 12
  meas tran tr when v(drdy)=$&vhalf rise=$&k
  meas tran b9 find v(dout9) at=$&tr
  meas tran b8 find v(dout8) at=$&tr
  meas tran b7 find v(dout7) at=$&tr
  meas tran b6 find v(dout6) at=$&tr
  meas tran b5 find v(dout5) at=$&tr
  meas tran b4 find v(dout4) at=$&tr
  meas tran b3 find v(dout3) at=$&tr
  meas tran b2 find v(dout2) at=$&tr
  meas tran b1 find v(dout1) at=$&tr
  meas tran b0 find v(dout0) at=$&tr
  let code = 512*(b9 gt vhalf) + 256*(b8 gt vhalf) + 128*(b7 gt vhalf) + 64*(b6 gt vhalf)
  let code = code + 32*(b5 gt vhalf) + 16*(b4 gt vhalf) + 8*(b3 gt vhalf) + 4*(b2 gt vhalf)
  let code = code + 2*(b1 gt vhalf) + (b0 gt vhalf)
  let codes[k] = code
  let times[k] = tr
  echo "conversion $&k: code $&code"
  let k = k + 1
end

* settled code: the median of conversions 8 to 12, the value with at least three of the five
* on either side of it
let settled = -1
let i = 8
while i le 12
  let below = 0
  let above = 0
  let j = 8
  while j le 12
    if codes[j] le codes[i]
      let below = below + 1
    end
    if codes[j] ge codes[i]
      let above = above + 1
    end
    let j = j + 1
  end
  if below ge 3 & above ge 3
    let settled = codes[i]
  end
  let i = i + 1
end
if settled lt 0
  echo "ERROR: no median found"
  quit 1
end

* first conversion from which every later one is within 2 LSB of the settled code
let first = 13
let k = 12
while k ge 1
  if abs(codes[k] - settled) le 2
    let first = k
  else
    break
  end
  let k = k - 1
end
if first gt 12
  echo "ERROR: no conversion within 2 LSB of the settled code"
  quit 1
end
let twake = 1e6*(times[first] - tpdf)
echo "settled_code = $&settled"
echo "first_good_conversion = $&first"
echo "t_wake_us = $&twake"
quit 0
.endc
.end
