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
let tpdf = -1
meas tran tpdf when v(pd)=$&vhalf fall=1
let codes = vector(13)
let times = vector(13)
let k = 1
while k le 12
  let drdy_rise = k
  source benches/lib/read_code.ctl
  if code < 0
    quit 1
  end
  let codes[k] = code
  let times[k] = tr
  echo "conversion $&k: code $&code"
  let k = k + 1
end

* settled code: the median of conversions 8 to 12
let last_conv = 12
let settle_first = 8
source benches/lib/wake_settle.ctl
if twake_us < 0
  quit 1
end
echo "settled_code = $&settled"
echo "first_good_conversion = $&first"
echo "t_wake_us = $&twake_us"
quit 0
.endc
.end
