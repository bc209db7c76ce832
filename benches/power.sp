power: active power of the converter, VDDA plus VREF, on a -1 dBFS sine near 0.97 MHz
* 2 MS/s, input 0.97 MHz at -1 dBFS (0.891 V differential peak) about 0.5 V. Two conversions
* settle after power-down release; the mean is taken over the next 8 whole conversions,
* sampling instant to sampling instant. IREF and the logic supply VDD are printed apart.

.include benches/lib/testbench.sp
.options method=gear reltol=1e-4

.param tclk = 38.461538n
.param tconv = {13*tclk}
.param tpd = {5n + 5*tclk + 0.5n}
.param ts0 = {5n + 15*tclk}
.param fin = 0.97meg
.param amp = {0.5*0.891}
.param vcm = {0.5 + 0}

VVDD vdd_l 0 {vddl}
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p {tclk/2 - 100p} {tclk})
VPD pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)
VCAL cal_src 0 {0 + 0}
VINP inp_src 0 sin({vcm} {amp} {fin})
VINN inn_src 0 sin({vcm} {-amp} {fin})

.save v(vdda) v(vref) v(vdd_l) v(xdut.trst_l) i(VMBIAS) i(VMCMP) i(VMDAC) i(VMLS) i(VVREF) i(VVDD)
+ i(VIREFSUP)

.tran 100p {ts0 + 10*tconv + tclk} 0 1n

.control
* trtol: SPICE's own 7 in place of the 1 that XSPICE sets in a deck with A devices; 3 moved the
* mean power by 0.02 %
set xtrtol=7
run
let vhalf = v(vdda)[0]/2
let va = v(vdda)[0]
let vr = v(vref)[0]
let vl = v(vdd_l)[0]
meas tran t1 when v(xdut.trst_l)=$&vhalf fall=3
meas tran t2 when v(xdut.trst_l)=$&vhalf fall=11
let span = t2 - t1
if span lt 3.9e-6 | span gt 4.1e-6
  echo "ERROR: the window is not 8 conversions"
  quit 1
end

meas tran ibias avg i(VMBIAS) from=$&t1 to=$&t2
meas tran icmp avg i(VMCMP) from=$&t1 to=$&t2
meas tran idac avg i(VMDAC) from=$&t1 to=$&t2
meas tran ils avg i(VMLS) from=$&t1 to=$&t2
meas tran iref avg i(VVREF) from=$&t1 to=$&t2
meas tran ivdd avg i(VVDD) from=$&t1 to=$&t2
meas tran iiref avg i(VIREFSUP) from=$&t1 to=$&t2

* ammeters carry VDDA into each block; supply sources deliver negative current
let p_bias = 1e3*va*ibias
let p_cmp = 1e3*va*icmp
let p_dac_vdda = 1e3*va*idac
let p_ls = 1e3*va*ils
let p_vref = -1e3*vr*iref
let p_active = p_bias + p_cmp + p_dac_vdda + p_ls + p_vref
let p_logic = -1e3*vl*ivdd
let p_iref = -1e3*1.2*iiref
echo "p_active_mw = $&p_active"
echo "p_bias_mw = $&p_bias"
echo "p_comparator_mw = $&p_cmp"
echo "p_dac_vdda_mw = $&p_dac_vdda"
echo "p_dac_vref_mw = $&p_vref"
echo "p_level_shifters_mw = $&p_ls"
echo "p_logic_vdd_mw = $&p_logic"
echo "p_iref_mw = $&p_iref"
quit 0
.endc
.end
