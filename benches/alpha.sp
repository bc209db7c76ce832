* alpha: top-plate attenuation, sampled and total capacitance, DAC steps and power-down leakage of one cdac side

* One cdac side loaded by the real comparator (INN held at VCMT, CLKC low, srlatch on its
* outputs) and fed by spice/bias.sp. Two samples (0.25 V, then 0.75 V) are read at the MSB trial
* (D9 only). alpha is the difference of TOP's moves from its level at each sampling instant over
* the sampled input difference, so that VCMT's drift (a lone side kicks it) drops out. Cs is the
* charge that VCMT delivers through the reset switch while the tracked input steps by 0.5 V, and
* Ctop = Cs / alpha. From code 0 after the first sample the code steps D9 (driver tau, settling),
* D5, D4..D0 and D0 alone (segment boundary). The SMP edges give the break-before-make margins.
* Power-down follows the second sample.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4
.param tclk=38.46n te=80p

* supplies: the cdac on its own VDDA source, so that its current can be read
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}

* reference: stiff decoupled bench source, ammeter at the cdac pin
VVREF vref_src 0 {vref}
RVREF vref_src vref 2
CVREF vref 0 100p
VAMR vref vref_dac 0

* bias; VCMT reaches the cdac through an ammeter, the comparator's INN takes it directly
XBIAS iref pdi vbn vcmt vddc 0 bias
VAMC vcmt vcmt_dac 0

* comparator load on TOP, latch in reset
* trim at mid-code (64)
XCMP top vcmt clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
XHOLD outp outn comp compb vddc 0 srlatch
VCLKC clkc_src 0 {0 + 0}
RCLKC clkc_src clkc 100

* input: 0.75 V, 0.25 V from 400 ns (Cs window), sampled at 16 T; 0.75 V again from 23.2 T, sampled at 26 T
VVIN vin_src 0 PWL(0 0.75 400n 0.75 401n 0.25 {23.2*tclk} 0.25 {23.2*tclk+1n} 0.75)
RVIN vin_src vin 100

* phases: TRST falls at 16 T and 26 T, SMP half a cycle later; track again from 23 T; power-down from 28 T
VTRST trst_src 0 PWL(0 {vdd} {16*tclk} {vdd} {16*tclk+te} 0 {23*tclk} 0 {23*tclk+te} {vdd} {26*tclk} {vdd} {26*tclk+te} 0
+ {28*tclk} 0 {28*tclk+te} {vdd})
RTRST trst_src trst 100
VSMP smp_src 0 PWL(0 {vdd} {16.5*tclk} {vdd} {16.5*tclk+te} 0 {23*tclk} 0 {23*tclk+te} {vdd} {26.5*tclk} {vdd} {26.5*tclk+te} 0)
RSMP smp_src smp 100
VPDI pdi_src 0 PWL(0 0 {28*tclk} 0 {28*tclk+te} {vdd})
RPDI pdi_src pdi 100

* code: D9 at 17.5 T, D5 at 19 T, D4..D0 at 20 T, D0 alone at 21 T, code 0 at 22 T; D9 again at 26.5 T
VD9 d9_src 0 PWL(0 0 {17.5*tclk} 0 {17.5*tclk+te} {vdd} {19*tclk} {vdd} {19*tclk+te} 0
+ {26.5*tclk} 0 {26.5*tclk+te} {vdd} {28*tclk} {vdd} {28*tclk+te} 0)
VD5 d5_src 0 PWL(0 0 {19*tclk} 0 {19*tclk+te} {vdd} {20*tclk} {vdd} {20*tclk+te} 0)
VDL d41_src 0 PWL(0 0 {20*tclk} 0 {20*tclk+te} {vdd} {21*tclk} {vdd} {21*tclk+te} 0)
VD0 d0_src 0 PWL(0 0 {20*tclk} 0 {20*tclk+te} {vdd} {22*tclk} {vdd} {22*tclk+te} 0)
VDZ dz_src 0 {0 + 0}
RD9 d9_src d9 100
RD8 dz_src d8 100
RD7 dz_src d7 100
RD6 dz_src d6 100
RD5 d5_src d5 100
RD4 d41_src d4 100
RD3 d41_src d3 100
RD2 d41_src d2 100
RD1 d41_src d1 100
RD0 d0_src d0 100

XDUT top vin vcmt_dac smp trst d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref_dac vddd 0 cdac

.save i(vvin) v(top) v(vin) v(vcmt) v(xdut.br) v(xdut.b9) v(d9) i(vamc) i(vamr) i(vddd) v(xdut.en) v(xdut.enb) v(xdut.xdrv.xr9.ng)

.control
tran 20p 1576.88n
source benches/lib/alpha_fit.ctl
if bad > 0
  quit 1
end

echo "alpha = $&alpha"
echo "cs_ff = $&cs_ff"
echo "ctop_ff = $&ctop_ff"
echo "vcmt_drift_mv = $&vcmt_drift_mv"
echo "gain_err_lsb = $&gain_err_lsb"
echo "seg_err_lsb = $&seg_err_lsb"
echo "br_max_v = $&br_max_v"
echo "br_min_v = $&br_min_v"
echo "drv_tau_ns = $&drv_tau_ns"
echo "settle_ns = $&settle_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "bbm_ns = $&bbm_ns"
echo "mbb_ns = $&mbb_ns"
echo "ipd_vref_na = $&ipd_vref_na"
echo "ipd_vdda_na = $&ipd_vdda_na"
echo "ipd_vin_na = $&ipd_vin_na"
.endc
.end
