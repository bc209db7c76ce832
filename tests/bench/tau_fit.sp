tau_fit: sampling time constant and tracking error from ramps of known delay

* INP ramps 0 to 1 V from 400 to 500 ns and back from 520 to 620 ns, INU rises 1 ns later. Each plate of
* xdp crosses level k of the nine a delay c f_k after INP, with c = 0.3 ns (B9), 0.2 ns (B8)
* and 0.1 ns (B7, B6, B5, BX): tau_k = 0.225 ns f_k. B9 falls 0.5 ns after INP, 0.9 ns at 0.25 V.
* BU follows INU by 50 ps, 80 ps at 0.95 V; bu_gain below 1 keeps it from reaching 0.95 V.
.param f0 = 1 f1 = 1 f2 = 1 f3 = 1 f4 = 1 f5 = 1 f6 = 1 f7 = 1 f8 = 1 bu_gain = 1
.func rise(level, c, f) {400n + 100n*level + c*f}
.func fall(level, d) {520n + 100n*(1 - level) + d}

.subckt dac_stub s9 s8 s7 s6 s5 sx
EB9 b9 0 s9 0 1
EB8 b8 0 s8 0 1
EB7 b7 0 s7 0 1
EB6 b6 0 s6 0 1
EB5 b5 0 s5 0 1
EBX bx 0 sx 0 1
.ends

VINP inp 0 pwl(0 0 400n 0 500n 1 520n 1 620n 0)
VINU inu 0 pwl(0 0 401n 0 501n 1 520n 1 620n 0)
VBU bu_src 0 pwl(0 0 {rise(0.05, 1.05n, 1)} 0.05 {rise(0.85, 1.05n, 1)} 0.85 {rise(0.95, 1.08n, 1)} 0.95
+ 502n 1 640n 1 641n 0)
EBU bu 0 bu_src 0 {bu_gain}
VS9 s9 0 pwl(0 0 {rise(0.05, 0.3n, f0)} 0.05 {rise(0.15, 0.3n, f1)} 0.15 {rise(0.25, 0.3n, f2)} 0.25
+ {rise(0.35, 0.3n, f3)} 0.35 {rise(0.5, 0.3n, f4)} 0.5 {rise(0.65, 0.3n, f5)} 0.65
+ {rise(0.75, 0.3n, f6)} 0.75 {rise(0.85, 0.3n, f7)} 0.85 {rise(0.95, 0.3n, f8)} 0.95 501n 1
+ 520n 1 {fall(0.95, 0.5n)} 0.95 {fall(0.85, 0.5n)} 0.85 {fall(0.75, 0.5n)} 0.75 {fall(0.65, 0.5n)} 0.65
+ {fall(0.5, 0.5n)} 0.5 {fall(0.35, 0.5n)} 0.35 {fall(0.25, 0.9n)} 0.25 {fall(0.15, 0.5n)} 0.15
+ {fall(0.05, 0.5n)} 0.05 621n 0)
VS8 s8 0 pwl(0 0 {rise(0.05, 0.2n, f0)} 0.05 {rise(0.15, 0.2n, f1)} 0.15 {rise(0.25, 0.2n, f2)} 0.25
+ {rise(0.35, 0.2n, f3)} 0.35 {rise(0.5, 0.2n, f4)} 0.5 {rise(0.65, 0.2n, f5)} 0.65
+ {rise(0.75, 0.2n, f6)} 0.75 {rise(0.85, 0.2n, f7)} 0.85 {rise(0.95, 0.2n, f8)} 0.95 501n 1 640n 1 641n 0)
VS7 s7 0 pwl(0 0 {rise(0.05, 0.1n, f0)} 0.05 {rise(0.15, 0.1n, f1)} 0.15 {rise(0.25, 0.1n, f2)} 0.25
+ {rise(0.35, 0.1n, f3)} 0.35 {rise(0.5, 0.1n, f4)} 0.5 {rise(0.65, 0.1n, f5)} 0.65
+ {rise(0.75, 0.1n, f6)} 0.75 {rise(0.85, 0.1n, f7)} 0.85 {rise(0.95, 0.1n, f8)} 0.95 501n 1 640n 1 641n 0)
XDP s9 s8 s7 s7 s7 s7 dac_stub

.tran 20p 700n

.control
set num_threads=1

* level 0.15 V slow (f1 = 1.4): tau figures, skew, fall, unit tg and the tracking error at 0.35 V off mid-scale
alterparam f1 = 1.4
reset
tran 20p 700n
source benches/lib/tau_fit.ctl
let wrong = (tau_bad gt 0) + (abs(tau_0p05_ns - 0.225) gt 1e-4) + (abs(tau_0p5_ns - 0.225) gt 1e-4)
let wrong = wrong + (abs(tau_max_ns - 0.315) gt 1e-4) + (abs(tau_spread_ns - 0.09) gt 1e-4)
if wrong = 0
  echo "case tau_levels: pass"
else
  echo "case tau_levels: fail (bad $&tau_bad, $&tau_0p05_ns, $&tau_0p5_ns, max $&tau_max_ns, spread $&tau_spread_ns ns; expected 0.225, 0.225, 0.315, 0.09 ns)"
end
if abs(plate_skew_ns - 0.28) < 1e-4 & abs(tau_fall_max_ns - 0.9) < 1e-4
  echo "case skew_and_fall: pass"
else
  echo "case skew_and_fall: fail (skew $&plate_skew_ns, fall $&tau_fall_max_ns ns; expected 0.28, 0.9 ns)"
end
if abs(tg_tau_max_ns - 0.08) < 1e-4 & abs(tg_tau_spread_ns - 0.03) < 1e-4
  echo "case unit_tg: pass"
else
  echo "case unit_tg: fail (max $&tg_tau_max_ns, spread $&tg_tau_spread_ns ns; expected 0.08, 0.03 ns)"
end
if abs(track_err_lsb - 0.0774649) < 1e-5
  echo "case track_outer: pass"
else
  echo "case track_outer: fail ($&track_err_lsb LSB, expected 0.0774649)"
end

* level 0.75 V fast (f6 = 0.6): the error at 0.25 V off mid-scale, of the other sign
alterparam f1 = 1
alterparam f6 = 0.6
reset
tran 20p 700n
source benches/lib/tau_fit.ctl
if tau_bad = 0 & abs(track_err_lsb - 0.103601) < 1e-5
  echo "case track_middle: pass"
else
  echo "case track_middle: fail ($&track_err_lsb LSB, expected 0.103601)"
end

* level 0.35 V slow (f3 = 1.4): the error at 0.15 V off mid-scale
alterparam f6 = 1
alterparam f3 = 1.4
reset
tran 20p 700n
source benches/lib/tau_fit.ctl
if tau_bad = 0 & abs(track_err_lsb - 0.117848) < 1e-5
  echo "case track_inner: pass"
else
  echo "case track_inner: fail ($&track_err_lsb LSB, expected 0.117848)"
end

* two levels off, the larger error each way round
alterparam f1 = 1.4
alterparam f3 = 1.2
reset
tran 20p 700n
source benches/lib/tau_fit.ctl
set first_error = "$&track_err_lsb"
alterparam f1 = 1.2
alterparam f3 = 1.4
reset
tran 20p 700n
source benches/lib/tau_fit.ctl
let first_error = $first_error
if abs(first_error - 0.0774649) < 1e-5 & abs(track_err_lsb - 0.117848) < 1e-5
  echo "case track_worst_both_orders: pass"
else
  echo "case track_worst_both_orders: fail ($&first_error and $&track_err_lsb LSB, expected 0.0774649 and 0.117848)"
end

* the unit tg output never reaches 0.95 V
alterparam bu_gain = 0.9
reset
tran 20p 700n
source benches/lib/tau_fit.ctl
if tau_bad > 0
  echo "case missing_crossing: pass"
else
  echo "case missing_crossing: fail (no measure failed)"
end
.endc
.end
