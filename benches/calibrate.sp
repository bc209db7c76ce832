calibrate: the whole converter untrimmed, calibrated at a wake with CAL high, and woken again with CAL low
* One mismatch sample on transistors, the control's RTL in d_cosim. RSTN leaves the trim at
* mid-code (64). Three wakes, each with PD released 0.5 ns after a CLK rise:
*   1. CAL low, untrimmed: a warm-up conversion, then the centres of codes 511 (0 V) and 512
*      (+1.953 mV), which an offset over 0.98 mV at the input puts one code off.
*   2. CAL high: the bias wait, the calibration, then the same two centres.
*   3. CAL low again: the trim is kept, and the first conversion of 0 V must come within 2 LSB of
*      511 inside the wake-up limit.
* CAL is sampled when the synchroniser releases PDI, two CLK rises after PD falls, so it is set
* one cycle before PD falls and held until the wake's first conversion.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param tconv = {13*tclk}
.param lsb = {2*vref/1024}
* cycles from PD's fall to the sampling instant of a wake's first conversion, without and with a
* calibration (Conversion control, section Calibration)
.param nfirst = 10
.param nfirst_cal = {10 + 7*16 + 3}
* PD falls: wake 1 after CLK rise 5, wakes 2 and 3 after the second conversion of the wake before;
* each PD pulse starts a cycle after that conversion's DRDY rise and lasts 3 cycles
.param tpd1 = {5n + 5*tclk + 0.5n}
.param ts1 = {tpd1 - 0.5n + nfirst*tclk}
.param tpd2 = {ts1 + 2*tconv + 15*tclk + 0.5n}
.param ts2 = {tpd2 - 0.5n + nfirst_cal*tclk}
.param tpd3 = {ts2 + tconv + 15*tclk + 0.5n}
.param ts3 = {tpd3 - 0.5n + nfirst*tclk}
.param tstop = {ts3 + 12*tclk}
.param tedge = 10n

VVDD vdd_l 0 {vddl}
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk})
VPD pd_src 0 pwl(0 {vdd} {tpd1} {vdd} {tpd1 + 100p} 0
+ {tpd2 - 3*tclk} 0 {tpd2 - 3*tclk + 100p} {vdd} {tpd2} {vdd} {tpd2 + 100p} 0
+ {tpd3 - 3*tclk} 0 {tpd3 - 3*tclk + 100p} {vdd} {tpd3} {vdd} {tpd3 + 100p} 0)
VCAL cal_src 0 pwl(0 0 {tpd2 - tclk} 0 {tpd2 - tclk + 100p} {vdd} {ts2} {vdd} {ts2 + 100p} 0)

* 0 V, then +1 LSB for the second conversion of wakes 1 and 2; changed half a conversion after a
* sampling instant
.param vcm = {0.5 + 0}
VINP inp_src 0 pwl(0 {vcm} {ts1 + 1.5*tconv} {vcm} {ts1 + 1.5*tconv + tedge} {vcm + lsb/2}
+ {ts2 - 0.5*tconv} {vcm + lsb/2} {ts2 - 0.5*tconv + tedge} {vcm}
+ {ts2 + 0.5*tconv} {vcm} {ts2 + 0.5*tconv + tedge} {vcm + lsb/2}
+ {ts3 - 0.5*tconv} {vcm + lsb/2} {ts3 - 0.5*tconv + tedge} {vcm})
VINN inn_src 0 pwl(0 {vcm} {ts1 + 1.5*tconv} {vcm} {ts1 + 1.5*tconv + tedge} {vcm - lsb/2}
+ {ts2 - 0.5*tconv} {vcm - lsb/2} {ts2 - 0.5*tconv + tedge} {vcm}
+ {ts2 + 0.5*tconv} {vcm} {ts2 + 0.5*tconv + tedge} {vcm - lsb/2}
+ {ts3 - 0.5*tconv} {vcm - lsb/2} {ts3 - 0.5*tconv + tedge} {vcm})

.save v(vdda) v(vdd_l) v(vref) v(pd) v(inp) v(inn) v(xdut.trst_l) v(drdy)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.trim6_l) v(xdut.trim5_l) v(xdut.trim4_l) v(xdut.trim3_l) v(xdut.trim2_l)
+ v(xdut.trim1_l) v(xdut.trim0_l)

.tran 100p {tstop} 0 1n

.control
* trtol 3 in place of XSPICE's 1, as in convert's first cut: at 7 one sample stopped with a
* time step too small on IREF's node during the calibration
set xtrtol=3
run
let vhalf = v(vdda)[0]/2
let vlogic = v(vdd_l)[0]/2

* conversions by DRDY rise: 1 warm-up, 2 and 3 untrimmed, 4 and 5 calibrated, 6 after the last wake
let codes = vector(7)
let ideal = vector(7)
let k = 1
while k le 6
  let drdy_rise = k
  source benches/lib/read_code.ctl
  let ts = -1
  meas tran ts when v(xdut.trst_l)=$&vhalf fall=$&k
  if code < 0 | ts < 0 | tr < ts
    echo "ERROR calibrate: conversion $&k has no code or no sampling instant before it"
    quit 1
  end
  meas tran vp find v(inp) at=$&ts
  meas tran vn find v(inn) at=$&ts
  meas tran vr find v(vref) at=$&ts
  let expected = floor(512*(vp - vn)/vr + 511.5)
  let ideal[k] = expected
  let codes[k] = code
  echo "conversion $&k: sampled at $&ts, ideal $&expected, code $&code"
  let k = k + 1
end

* the trim code on the control's pins at a DRDY rise
let trim_at = vector(7)
let k = 4
while k le 6
  meas tran td when v(drdy)=$&vhalf rise=$&k
  meas tran b6 find v(xdut.trim6_l) at=$&td
  meas tran b5 find v(xdut.trim5_l) at=$&td
  meas tran b4 find v(xdut.trim4_l) at=$&td
  meas tran b3 find v(xdut.trim3_l) at=$&td
  meas tran b2 find v(xdut.trim2_l) at=$&td
  meas tran b1 find v(xdut.trim1_l) at=$&td
  meas tran b0 find v(xdut.trim0_l) at=$&td
  let c = 64*(b6 gt vlogic) + 32*(b5 gt vlogic) + 16*(b4 gt vlogic) + 8*(b3 gt vlogic)
  let c = c + 4*(b2 gt vlogic) + 2*(b1 gt vlogic) + (b0 gt vlogic)
  let trim_at[k] = c
  let k = k + 1
end

* wake 3: PD's third fall to the first DRDY
meas tran tpdf when v(pd)=$&vhalf fall=3
meas tran tdr when v(drdy)=$&vhalf rise=6
let t_wake_us = 1e6*(tdr - tpdf)

let untrimmed_errors = (codes[2] ne ideal[2]) + (codes[3] ne ideal[3])
let cal_errors = (codes[4] ne ideal[4]) + (codes[5] ne ideal[5])
let kept = (trim_at[6] eq trim_at[4])*(trim_at[5] eq trim_at[4])
let wake_good = abs(codes[6] - ideal[6]) le 2
if ideal[2] ne 511 | ideal[3] ne 512 | ideal[4] ne 511 | ideal[5] ne 512 | ideal[6] ne 511
  echo "ERROR calibrate: an input was not at its code's centre when sampled"
  quit 1
end
if wake_good = 0
  echo "ERROR calibrate: the first conversion after the CAL-low wake is more than 2 LSB off"
  quit 1
end
let code_511 = codes[2]
let code_512 = codes[3]
let found = trim_at[4]
echo "untrimmed_code_511 = $&code_511"
echo "untrimmed_code_512 = $&code_512"
echo "untrimmed_code_errors = $&untrimmed_errors"
echo "cal_code = $&found"
echo "cal_code_errors = $&cal_errors"
echo "trim_kept = $&kept"
echo "t_wake_us = $&t_wake_us"
quit 0
.endc
.end
