alpha_fit: the alpha bench's measurements on waveforms of known answer

* At the bench's sampling and code-step times TOP is 0.60 / 0.83 V (input 0.25 V) and 0.61 / 0.39 V
* (input 0.75 V): alpha 0.9. VCMT sources 1.9 uA for 210 ns of a 0.5 V input step: Cs 798 fF.
* The code steps leave TOP at 0.41, 0.405, 0.3835 and 0.3805 V. After the MSB step (D9 crosses
* 0.55 V at 673.0458 ns) TOP reaches 0.83 V at 674 ns, holds for 1 ns, peaks at 0.86 V and
* settles linearly from 0.835 V at 700 ns to 0.83 V at 710 ns. B9 ramps 0 to 1 V from 673.3 to 674.3 ns. Switch edges cross their
* thresholds exactly at the times set by the parameters; leakage is constant in the last 200 ns.
* Pulses outside each measure's window must not count.
.param te_off = 640n tb_off = 639n tn_on = 642n tn_off = 886n te_on = 888n tb_on = 889n
.param d9_high = 1.2

.subckt driver_stub ng_in
ENG ng 0 ng_in 0 1
.ends
.subckt cdac_stub br_in b9_in en_in enb_in ng_in
EBR br 0 br_in 0 1
EB9 b9 0 b9_in 0 1
EEN en 0 en_in 0 1
EENB enb 0 enb_in 0 1
XDRV ng_in drive_stub
.ends
.subckt drive_stub ng_in
XR9 ng_in driver_stub
.ends

VTOP top 0 pwl(0 0.6 673.05n 0.6 674n 0.83 675n 0.83 676n 0.86 700n 0.835 710n 0.83 750n 0.83 751n 0.41 790n 0.41
+ 791n 0.405 830n 0.405 831n 0.3835 870n 0.3835 871n 0.3805 950n 0.3805 951n 0.61 1020n 0.61
+ 1021n 0.39 1576.88n 0.39)
VVIN vin 0 pwl(0 0.75 400n 0.75 401n 0.25 892.27n 0.25 893.27n 0.75)
IVIN vin 0 pwl(0 50n 1300n 50n 1301n 12n)
VVCMT vcmt 0 pwl(0 0.6 380n 0.6 590n 0.6012 1576.88n 0.6012)
VAMC amc 0 0
IAMC 0 amc pwl(0 0 300n 0 301n 5u 350n 5u 351n 0 379n 0 380n 1.9u 590n 1.9u 591n 0)
VAMR amr 0 0
IAMR 0 amr pwl(0 5n 1300n 5n 1301n 0.3n)
VDDD vddd 0 1.2
IDDD vddd 0 pwl(0 100n 1300n 100n 1301n 1.5n)
VD9 d9 0 pwl(0 0 673n 0 673.1n {d9_high})
VBR br_in 0 pwl(0 0.5 650n 0.5 651n 1.1 652n 0.5 700n 0.5 701n 0.95 702n 0.5 800n 0.5 801n -0.02
+ 802n 0.5 900n 0.5 901n -0.1 902n 0.5)
VB9 b9_in 0 pwl(0 0 650n 0 651n 1 660n 1 661n 0 673.3n 0 674.3n 1)
VEN en_in 0 pwl(0 1.2 {te_off - 1n} 1.2 {te_off} 0.25 {te_off + 1n} 0 {te_on - 1n} 0 {te_on} 0.25
+ {te_on + 1n} 1.2)
VENB enb_in 0 pwl(0 0 {tb_off - 1n} 0 {tb_off} 0.8 {tb_off + 1n} 1.2 {tb_on - 1n} 1.2 {tb_on} 0.8
+ {tb_on + 1n} 0)
VNG ng_in 0 pwl(0 0 {tn_on - 1n} 0 {tn_on} 0.25 {tn_on + 1n} 1.2 {tn_off - 1n} 1.2 {tn_off} 0.25
+ {tn_off + 1n} 0)
XDUT br_in b9_in en_in enb_in ng_in cdac_stub

.tran 20p 1576.88n

.control
set num_threads=1
run
source benches/lib/alpha_fit.ctl
if bad = 0 & abs(alpha - 0.9) < 1e-6
  echo "case alpha: pass"
else
  echo "case alpha: fail ($&alpha, bad $&bad; expected 0.9)"
end
if abs(cs_ff - 798) < 0.01 & abs(ctop_ff - 886.6667) < 0.01
  echo "case capacitance: pass"
else
  echo "case capacitance: fail (Cs $&cs_ff fF, Ctop $&ctop_ff fF; expected 798, 886.67 fF)"
end
if abs(vcmt_drift_mv - 1.2) < 1e-6
  echo "case vcmt_drift: pass"
else
  echo "case vcmt_drift: fail ($&vcmt_drift_mv mV, expected 1.2 mV)"
end
if abs(gain_err_lsb + 0.56889) < 1e-4 & abs(seg_err_lsb - 0.66667) < 1e-4
  echo "case code_steps: pass"
else
  echo "case code_steps: fail (gain $&gain_err_lsb, segment $&seg_err_lsb LSB; expected -0.56889, 0.66667)"
end
if abs(br_max_v - 0.95) < 1e-6 & abs(br_min_v + 0.02) < 1e-6
  echo "case bridge_window: pass"
else
  echo "case bridge_window: fail ($&br_max_v, $&br_min_v V; expected 0.95, -0.02 V)"
end
if abs(drv_tau_ns - 0.612) < 1e-3
  echo "case driver_tau: pass"
else
  echo "case driver_tau: fail ($&drv_tau_ns ns, expected 0.612 ns)"
end
if abs(settle_ns - 36.5147) < 2e-3 & abs(overshoot_mv - 30) < 1e-3
  echo "case msb_settling: pass"
else
  echo "case msb_settling: fail ($&settle_ns ns, $&overshoot_mv mV; expected 36.5147 ns, 30 mV)"
end
if abs(ipd_vref_na - 0.3) < 1e-4 & abs(ipd_vdda_na - 1.5) < 1e-4 & abs(ipd_vin_na - 12) < 1e-4
  echo "case leakage: pass"
else
  echo "case leakage: fail ($&ipd_vref_na, $&ipd_vdda_na, $&ipd_vin_na nA; expected 0.3, 1.5, 12 nA)"
end

* break before make from the later tg turn-off, make after break to the earlier turn-on
set bbm_first = "$&bbm_ns"
set mbb_first = "$&mbb_ns"
alterparam te_off = 639n
alterparam tb_off = 640.5n
alterparam te_on = 889n
alterparam tb_on = 888.5n
reset
tran 20p 1576.88n
source benches/lib/alpha_fit.ctl
let bbm_a = $bbm_first
let mbb_a = $mbb_first
if abs(bbm_a - 2) < 1e-3 & abs(bbm_ns - 1.5) < 1e-3
  echo "case break_before_make: pass"
else
  echo "case break_before_make: fail ($&bbm_a and $&bbm_ns ns, expected 2 and 1.5 ns)"
end
if abs(mbb_a - 2) < 1e-3 & abs(mbb_ns - 2.5) < 1e-3
  echo "case make_after_break: pass"
else
  echo "case make_after_break: fail ($&mbb_a and $&mbb_ns ns, expected 2 and 2.5 ns)"
end

* D9 never rises
alterparam d9_high = 0
reset
tran 20p 1576.88n
source benches/lib/alpha_fit.ctl
if bad > 0
  echo "case missing_edge: pass"
else
  echo "case missing_edge: fail (no measure failed)"
end
.endc
.end
