power_down: supply current in power-down, VDDA plus VREF, from one transient after settling
* PD is high from time zero. Three windows of 2 us, each averaged over its last microsecond:
* the clock running; the clock stopped (low); the clock running again with the logic supply VDD
* at 1.08 V under VDDA at the corner, the largest difference the pins allow. i_pd_ua is the
* worst window, and each block's share is printed for it. d_cosim cannot be reset within a
* deck, so the three cases are windows of one run rather than three runs.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param vcm = {0.5 + 0}

* logic supply: at the corner, then 1.08 V from 4 us
VVDD vdd_l 0 pwl(0 {vddl} 4u {vddl} 4.01u {1.08 + 0})

* clock: 52 cycles from 5 ns, none from 2 us to 4 us, then again from 4.1 us
VCLK1 clk_src clk_mid pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk} 52)
VCLK2 clk_mid 0 pulse(0 {vdd} 4.1u 100p 100p {tclk/2 - 100p} {tclk})
VPD pd_src 0 {vdd}
VCAL cal_src 0 {0 + 0}
VINP inp_src 0 {vcm + 0.2}
VINN inn_src 0 {vcm - 0.2}

.save v(vdda) v(vref) v(vdd_l) v(clk) i(VMBIAS) i(VMCMP) i(VMDAC) i(VMLS) i(VVREF)

.tran 1n 6u 0 5n

.control
run
let va = v(vdda)[0]
let vr = v(vref)[0]
let vhalf = va/2

* each window's clock must be what it claims
meas tran clk_run1 max v(clk) from=1u to=2u
meas tran clk_stop max v(clk) from=3u to=4u
meas tran clk_run2 max v(clk) from=5u to=6u
meas tran vl_low find v(vdd_l) at=5.5u
if clk_run1 lt vhalf | clk_run2 lt vhalf | clk_stop gt 0.1
  echo "ERROR: the clock windows are not as planned"
  quit 1
end
if abs(vl_low - 1.08) gt 1e-3
  echo "ERROR: VDD is not at 1.08 V in the last window"
  quit 1
end

let worst = -1
let c = 0
while c lt 3
  let t1 = 1e-6 + 2e-6*c
  let t2 = t1 + 1e-6
  meas tran ibias avg i(VMBIAS) from=$&t1 to=$&t2
  meas tran icmp avg i(VMCMP) from=$&t1 to=$&t2
  meas tran idac avg i(VMDAC) from=$&t1 to=$&t2
  meas tran ils avg i(VMLS) from=$&t1 to=$&t2
  meas tran iref avg i(VVREF) from=$&t1 to=$&t2
  let itot = 1e6*(ibias + icmp + idac + ils - iref)
  if c = 0
    let i_run = itot
  end
  if c = 1
    let i_stop = itot
  end
  if c = 2
    let i_low = itot
  end
  if itot gt worst
    let worst = itot
    let s_bias = 1e6*ibias
    let s_cmp = 1e6*icmp
    let s_dac = 1e6*idac
    let s_ls = 1e6*ils
    let s_ref = -1e6*iref
  end
  let c = c + 1
end
echo "i_pd_ua = $&worst"
echo "i_pd_clock_running_ua = $&i_run"
echo "i_pd_clock_stopped_ua = $&i_stop"
echo "i_pd_vdd_low_ua = $&i_low"
echo "i_pd_bias_ua = $&s_bias"
echo "i_pd_comparator_ua = $&s_cmp"
echo "i_pd_dac_vdda_ua = $&s_dac"
echo "i_pd_dac_vref_ua = $&s_ref"
echo "i_pd_level_shifters_ua = $&s_ls"
quit 0
.endc
.end
