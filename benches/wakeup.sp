wakeup: power-down release to the first conversion within 2 LSB of its settled code
* The converter starts in power-down, settled (the operating point), with a DC input at +0.75 of
* full scale. PD falls 0.5 ns after a CLK rise (198 ns), the worst phase for the synchroniser. Six
* conversions follow, and the settled code is the median of conversions 2 to 6. Only the first
* can meet the limit, since the second ends 21 + 13 cycles (1.31 us) after PD falls, and the
* second samples 23 cycles (0.88 us) after it, well after the bias has settled.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param tpd = {5n + 5*tclk + 0.5n}
.param vd = 0.75
.param vcm = {0.5 + 0}

VVDD vdd_l 0 {vddl}
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk})
VPD pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)
VCAL cal_src 0 {0 + 0}
VINP inp_src 0 {vcm + vd/2}
VINN inn_src 0 {vcm - vd/2}

.save v(vdda) v(pd) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.tran 100p {tpd + 21*tclk + 5*13*tclk + 2*tclk} 0 1n

.control
* trtol: XSPICE lowers it from 7 to 1 in a deck with A devices. SPICE's own 7 keeps every code
* and moves the wake-up time by up to 16 ps, far inside the clock period it is counted in.
set xtrtol=7
run
let vhalf = v(vdda)[0]/2
let tpdf = -1
meas tran tpdf when v(pd)=$&vhalf fall=1
let codes = vector(7)
let times = vector(7)
let k = 1
while k le 6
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

* settled code: the median of conversions 2 to 6
let last_conv = 6
let settle_first = 2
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
