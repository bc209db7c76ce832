cosim smoke: sar_ctrl in Icarus through d_cosim, two conversions at 26 MHz
* Needs `make cosim`. COMP is a stand-in pulse pattern: it changes 3 ns after each CLKC rise
* of the first conversion and alternates, so bit 9 is cleared, bit 8 kept, and so on: 341.
* RSTN sets the kept trim to mid-code, and with CAL low TRIM shows 64 once PD is released.

.include benches/lib/sar_ctrl_cosim.sp

.param tclk = 38.46n

VDD vdd 0 {vdd}

* clock, PD and COMP through 100 ohm with 80 ps edges
VCLK clk_src 0 pulse(0 {vdd} 10n 80p 80p {tclk/2 - 80p} {tclk})
RCLK clk_src clk 100
VPD pd_src 0 pwl(0 {vdd} 200n {vdd} 200.08n 0)
RPD pd_src pd 100
* RSTN low for 50 ns, then high; CAL low
VRSTN rstn_src 0 pwl(0 0 50n 0 50.08n {vdd})
RRSTN rstn_src rstn 100
VCAL cal_src 0 {0 + 0}
RCAL cal_src cal 100
VCOMP comp_src 0 pulse(0 {vdd} {10n + 15*tclk + 3n} 80p 80p {tclk - 80p} {2*tclk})
RCOMP comp_src comp 100

XCTRL clk pd comp rstn cal pdi trst smp clkc
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ drdy vdd 0 sar_ctrl_cosim

* level-shifter inputs, estimated until the shifters are in the bench
CL_pdi pdi 0 3f
CL_trst trst 0 3f
CL_smp smp 0 3f
CL_clkc clkc 0 3f
CL_dp9 dp9 0 3f
CL_dp8 dp8 0 3f
CL_dp7 dp7 0 3f
CL_dp6 dp6 0 3f
CL_dp5 dp5 0 3f
CL_dp4 dp4 0 3f
CL_dp3 dp3 0 3f
CL_dp2 dp2 0 3f
CL_dp1 dp1 0 3f
CL_dp0 dp0 0 3f
CL_dn9 dn9 0 3f
CL_dn8 dn8 0 3f
CL_dn7 dn7 0 3f
CL_dn6 dn6 0 3f
CL_dn5 dn5 0 3f
CL_dn4 dn4 0 3f
CL_dn3 dn3 0 3f
CL_dn2 dn2 0 3f
CL_dn1 dn1 0 3f
CL_dn0 dn0 0 3f
CL_trim6 trim6 0 3f
CL_trim5 trim5 0 3f
CL_trim4 trim4 0 3f
CL_trim3 trim3 0 3f
CL_trim2 trim2 0 3f
CL_trim1 trim1 0 3f
CL_trim0 trim0 0 3f
CL_dout9 dout9 0 3f
CL_dout8 dout8 0 3f
CL_dout7 dout7 0 3f
CL_dout6 dout6 0 3f
CL_dout5 dout5 0 3f
CL_dout4 dout4 0 3f
CL_dout3 dout3 0 3f
CL_dout2 dout2 0 3f
CL_dout1 dout1 0 3f
CL_dout0 dout0 0 3f
CL_drdy drdy 0 3f

* DOUT read as a number
Bcode code 0 v = 512*u(v(dout9) - {vdd/2}) + 256*u(v(dout8) - {vdd/2}) + 128*u(v(dout7) - {vdd/2})
+ + 64*u(v(dout6) - {vdd/2}) + 32*u(v(dout5) - {vdd/2}) + 16*u(v(dout4) - {vdd/2})
+ + 8*u(v(dout3) - {vdd/2}) + 4*u(v(dout2) - {vdd/2}) + 2*u(v(dout1) - {vdd/2})
+ + 1*u(v(dout0) - {vdd/2})

* TRIM read as a number
Btrim trim 0 v = 64*u(v(trim6) - {vdd/2}) + 32*u(v(trim5) - {vdd/2}) + 16*u(v(trim4) - {vdd/2})
+ + 8*u(v(trim3) - {vdd/2}) + 4*u(v(trim2) - {vdd/2}) + 2*u(v(trim1) - {vdd/2})
+ + 1*u(v(trim0) - {vdd/2})

.control
save v(vdd) v(pdi) v(trst) v(drdy) v(code) v(trim)
tran 50p 1.55u

let vhalf = v(vdd)[0] / 2
let errors = 0

* power-down state from time zero
let pdi_start = -1
let trst_start = -1
meas tran pdi_start find v(pdi) at=10p
meas tran trst_start find v(trst) at=10p
if pdi_start < vhalf
  echo "ERROR: PDI low at time zero"
  let errors = errors + 1
end
if trst_start < vhalf
  echo "ERROR: TRST low at time zero"
  let errors = errors + 1
end

* DRDY pulses: rising crossings of VDD/2
let high = v(drdy) gt vhalf
let points = length(high)
let step_up = (high[1,points-1] - high[0,points-2]) gt 0.5
let rises = floor(mean(step_up) * length(step_up) + 0.5)
echo "drdy_count = $&rises"
if rises <> 2
  echo "ERROR: drdy_count should be 2"
  let errors = errors + 1
end

* code at the first DRDY rise
let t_drdy = -1
meas tran t_drdy when v(drdy)=$&vhalf rise=1
if t_drdy < 0
  echo "ERROR: no DRDY rise"
  quit 1
end
meas tran code_level find v(code) at=$&t_drdy
let code = floor(code_level + 0.5)
echo "smoke_code = $&code"
if code <> 341
  echo "ERROR: smoke_code should be 341"
  let errors = errors + 1
end

* TRIM: 0 in power-down at time zero, mid-code at the first DRDY
let trim_start = -1
let trim_level = -1
meas tran trim_start find v(trim) at=10p
meas tran trim_level find v(trim) at=$&t_drdy
let trim_code = floor(trim_level + 0.5)
let trim_zero = floor(trim_start + 0.5)
echo "smoke_trim = $&trim_code"
if trim_zero <> 0
  echo "ERROR: TRIM not 0 at time zero"
  let errors = errors + 1
end
if trim_code <> 64
  echo "ERROR: smoke_trim should be 64"
  let errors = errors + 1
end

if errors > 0
  quit 1
end
.endc

.end
