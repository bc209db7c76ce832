* cdac_array_dnl: bit weights of the drawn array alone, the DNL and INL they give, the bridge's ratio

* The array (its extracted netlist under sign-off) with each bottom plate driven from a source
* through its plate driver's on-resistance, TOP loaded by the comparator's input and the off
* top-plate reset switch, BR by the off bridge reset. Every bit steps from 0 to VREF alone, in
* slots of 40 ns; its weight is TOP's move over VREF, read 1 ns before the step and 1 ns before
* the slot's half (about 40 driver time constants later). The array is linear, so a bit read
* alone weighs what it weighs inside a code. As in a conversion, TOP starts on VCMT and BR on VSS
* through their resets, which open 10 ns before the first slot: a floating TOP finds its own
* level from the switches' leakage, near VDDA at the hot corners, and a step from there forward-
* biased the reset switch's drain and lost charge (4 % of bit 9 at ss_hot).
*
* Driver resistance, from the sizes in spice/cdac_drive.sp: a plate of k units has a pull-up of
* k x 0.3 um (2.9 kohm um at ss_cold) and a pull-down of k x 0.15 um (0.9 kohm um), so the
* pull-up, the weaker, gives 9.7 kohm / k; the extra unit is held by a 0.15 um NMOS, 6 kohm.
* TOP's load: the comparator's input, 49 fF (comp_noise, c_in_ff at tt; Hand design, input
* capacitance), and the reset switch of spice/cdac_drive.sp, off with its well on VDDA. BR's: the
* bridge reset, a 0.3 um NMOS, off.
*
* Then two small-signal runs with every plate at ground: a current into TOP, then into BR, give
* the capacitance from TOP to BR (Cb and the drawn coupling) and each node's capacitance to
* ground less the 32 units on it and the comparator's input (the wiring, the plates' fringe to
* grounded bottom plates, the switches' junctions): TOP's sets alpha, BR's the LSB weight.

.include spice/tg.sp

.options method=gear reltol=1e-4
.param ru=9.7k rx=6k tslot=40n tr=10n

VVREF vref 0 {vref}
VDDA vdda 0 {vdd}
VVCMT vcmt 0 {0.6 + 0}

* resets on until tr (off in the small-signal runs, DC 0); then bit k steps up at 5 ns into slot 9 - k (bit 9 first), down at 25 ns
VTRST trst 0 DC 0 PWL(0 {vdd} {tr-0.1n} {vdd} {tr} 0)
BTRSTB trstb 0 V = {vdd} - v(trst)
.param t9={tr+0*tslot+5n} t8={tr+1*tslot+5n} t7={tr+2*tslot+5n} t6={tr+3*tslot+5n} t5={tr+4*tslot+5n}
.param t4={tr+5*tslot+5n} t3={tr+6*tslot+5n} t2={tr+7*tslot+5n} t1={tr+8*tslot+5n} t0={tr+9*tslot+5n} tx={tr+10*tslot+5n}
VS9 s9 0 PWL(0 0 {t9} 0 {t9+0.1n} {vref} {t9+20n} {vref} {t9+20.1n} 0)
VS8 s8 0 PWL(0 0 {t8} 0 {t8+0.1n} {vref} {t8+20n} {vref} {t8+20.1n} 0)
VS7 s7 0 PWL(0 0 {t7} 0 {t7+0.1n} {vref} {t7+20n} {vref} {t7+20.1n} 0)
VS6 s6 0 PWL(0 0 {t6} 0 {t6+0.1n} {vref} {t6+20n} {vref} {t6+20.1n} 0)
VS5 s5 0 PWL(0 0 {t5} 0 {t5+0.1n} {vref} {t5+20n} {vref} {t5+20.1n} 0)
VS4 s4 0 PWL(0 0 {t4} 0 {t4+0.1n} {vref} {t4+20n} {vref} {t4+20.1n} 0)
VS3 s3 0 PWL(0 0 {t3} 0 {t3+0.1n} {vref} {t3+20n} {vref} {t3+20.1n} 0)
VS2 s2 0 PWL(0 0 {t2} 0 {t2+0.1n} {vref} {t2+20n} {vref} {t2+20.1n} 0)
VS1 s1 0 PWL(0 0 {t1} 0 {t1+0.1n} {vref} {t1+20n} {vref} {t1+20.1n} 0)
VS0 s0 0 PWL(0 0 {t0} 0 {t0+0.1n} {vref} {t0+20n} {vref} {t0+20.1n} 0)
VSX sx 0 PWL(0 0 {tx} 0 {tx+0.1n} {vref} {tx+20n} {vref} {tx+20.1n} 0)
RB9 s9 b9 {ru/16}
RB8 s8 b8 {ru/8}
RB7 s7 b7 {ru/4}
RB6 s6 b6 {ru/2}
RB5 s5 b5 {ru}
RBX sx bx {rx}
RB4 s4 b4 {ru/16}
RB3 s3 b3 {ru/8}
RB2 s2 b2 {ru/4}
RB1 s1 b1 {ru/2}
RB0 s0 b0 {ru}

XARR top br b9 b8 b7 b6 b5 bx b4 b3 b2 b1 b0 0 cdac_array

* loads: comparator input, top-plate reset (well on VDDA, as it is while TRST is low), bridge reset
CCMP top 0 49f
XRST top vcmt trst trstb vdda 0 tg wn=4u l_n=1u ngn=2 wp=8u l_p=1u ngp=4
XMBR br trst 0 0 sg13_lv_nmos w=0.3u l=0.13u

* small-signal probes, off in the transient, and one unit from the kit's model alone
ITOP 0 top DC 0 AC 0
IBR 0 br DC 0 AC 0
XREF ref 0 cap_cmim w=4u l=4u
RREF ref 0 1e12
IREF 0 ref DC 0 AC 0

* 1 Tohm from TOP to VCMT and from BR to VSS only gives the small-signal runs an operating point
* (their resets are off): 0.9 s on TOP, nothing in 450 ns
RTOPDC top vcmt 1e12
RBRDC br 0 1e12

.save v(top) v(br) v(ref) v(vref)

.control
set num_threads=1
tran 0.1n 450n

let vref_level = -999
meas tran vref_level find v(vref) at=1e-9
let top_start = -999
meas tran top_start find v(top) at=14e-9
let missing = (vref_level eq -999)
let weight = vector(10)
let k = 0
while k lt 10
  let level_low = -999
  let level_high = -999
  let t_low = (9 - k)*40e-9 + 14e-9
  let t_high = (9 - k)*40e-9 + 34e-9
  meas tran level_low find v(top) at=$&t_low
  meas tran level_high find v(top) at=$&t_high
  let missing = missing + (level_low eq -999) + (level_high eq -999)
  let weight[k] = (level_high - level_low)/vref_level
  let k = k + 1
end
let level_low = -999
let level_high = -999
meas tran level_low find v(top) at=414e-9
meas tran level_high find v(top) at=434e-9
let missing = missing + (level_low eq -999) + (level_high eq -999) + (top_start eq -999)
let weight_x = (level_high - level_low)/vref_level
if missing gt 0
  echo "ERROR cdac_array_dnl: $&missing level measures failed"
  quit 1
end

source benches/lib/dnl_from_weights.ctl
if weights_ok eq 0
  echo "ERROR cdac_array_dnl: a weight is missing or not positive"
  quit 1
end

* the bridge: the LSB segment's mean unit against the MSB segment's, which should be 1/32
let lsb_sum = weight[0] + weight[1] + weight[2] + weight[3] + weight[4]
let msb_sum = weight[5] + weight[6] + weight[7] + weight[8] + weight[9]
let ratio_err_pct = (32*lsb_sum/msb_sum - 1)*100
let seg_err_lsb = (weight_lsb[5] - weight_lsb[4] - weight_lsb[3] - weight_lsb[2] - weight_lsb[1] - weight_lsb[0]) - 1
* the MSB unit against the extra unit, both one unit, as a check of the unit itself
let extra_err_pct = (weight_x/weight[5] - 1)*100
* the fraction of TOP's capacitance that the plates switch (all of them), with this load
let switched = msb_sum + lsb_sum + weight_x
let dnl_max_lsb = dnl_max
let inl_max_lsb = inl_max
let w9_lsb = weight_lsb[9]
let w8_lsb = weight_lsb[8]
let w7_lsb = weight_lsb[7]
let w6_lsb = weight_lsb[6]
let w5_lsb = weight_lsb[5]
let w4_lsb = weight_lsb[4]
let w3_lsb = weight_lsb[3]
let w2_lsb = weight_lsb[2]
let w1_lsb = weight_lsb[1]
let w0_lsb = weight_lsb[0]
echo "top_start = $&top_start"
echo "dnl_max = $&dnl_max_lsb"
echo "inl_max = $&inl_max_lsb"
echo "ratio_err_pct = $&ratio_err_pct"
echo "seg_err_lsb = $&seg_err_lsb"
echo "extra_err_pct = $&extra_err_pct"
echo "switched = $&switched"
echo "w9_lsb = $&w9_lsb"
echo "w8_lsb = $&w8_lsb"
echo "w7_lsb = $&w7_lsb"
echo "w6_lsb = $&w6_lsb"
echo "w5_lsb = $&w5_lsb"
echo "w4_lsb = $&w4_lsb"
echo "w3_lsb = $&w3_lsb"
echo "w2_lsb = $&w2_lsb"
echo "w1_lsb = $&w1_lsb"
echo "w0_lsb = $&w0_lsb"

* small signal at 1 MHz, every source at ground, the resets off: a current into TOP, then into
* BR, then into the unit. Complex admittances, so that the off switches' conductance drops out:
* with the current into TOP, BR's node gives Yr/Yb = (Vt - Vr)/Vr; into BR, Yt/Yb = (Vr - Vt)/Vt;
* and TOP's node, 1 = Vt Yt + (Vt - Vr) Yb. Each analysis opens a plot of its own, so its figures
* are carried out as variables.
alter @itop[acmag] = 1
ac lin 1 1e6 1e6
let tmp = real(v(top))
set vt_re = "$&tmp"
let tmp = imag(v(top))
set vt_im = "$&tmp"
let tmp = real(v(br))
set vr_re = "$&tmp"
let tmp = imag(v(br))
set vr_im = "$&tmp"
alter @itop[acmag] = 0
alter @ibr[acmag] = 1
ac lin 1 1e6 1e6
let tmp = real((v(br) - v(top))/v(top))
set rt_re = "$&tmp"
let tmp = imag((v(br) - v(top))/v(top))
set rt_im = "$&tmp"
alter @ibr[acmag] = 0
alter @iref[acmag] = 1
ac lin 1 1e6 1e6
let tmp = imag(1/v(ref))/(2*pi*1e6)
set c_unit = "$&tmp"
let w = 2*pi*1e6
let vt = $vt_re + j($vt_im)
let vr = $vr_re + j($vr_im)
let rho_t = $rt_re + j($rt_im)
let rho_r = (vt - vr)/vr
let y_b = 1/(vt*rho_t + vt - vr)
let c_tb = imag(y_b)/w
let c_t = imag(rho_t*y_b)/w
let c_r = imag(rho_r*y_b)/w
let c_unit = $c_unit
let unit_ff = 1e15*c_unit
let top_bridge_ff = 1e15*c_tb
let top_ground_ff = 1e15*c_t - 32*unit_ff - 49
let br_ground_ff = 1e15*c_r - 32*unit_ff
if (unit_ff gt 1) & (unit_ff lt 100) & (top_bridge_ff gt 1) & (top_bridge_ff lt 100)
else
  echo "ERROR cdac_array_dnl: small-signal capacitances out of range (unit $&unit_ff fF, bridge $&top_bridge_ff fF)"
  quit 1
end
echo "unit_ff = $&unit_ff"
echo "top_bridge_ff = $&top_bridge_ff"
echo "top_ground_ff = $&top_ground_ff"
echo "br_ground_ff = $&br_ground_ff"
.endc
.end
