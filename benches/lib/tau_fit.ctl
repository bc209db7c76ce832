*ng_script
* tau_fit: sampling time constant against input level, and the tracking error it gives, on the sampling bench's ramps

* The sampling bench's ramps: INP rises 0 to 1 V in 100 ns, holds 20 ns and falls back in 100 ns.
* The windows follow the start of the rise, found where INP first crosses 10 mV. tau_bad counts
* the measures that failed.

* tau at nine levels, rising ramp; index 4 is mid-scale
let tau = vector(9)
let tauu = vector(9)
let tauf = vector(9)
let skew = vector(9)
let tau_bad = 0
let t_ramp = -999
meas tran t_ramp when v(inp)=0.01 rise=1
if t_ramp eq -999
  let tau_bad = 1
end
let rise_from = t_ramp - 1e-9
let rise_to = t_ramp + 109e-9
let fall_from = t_ramp + 114e-9
let fall_to = t_ramp + 229e-9
let k = 0
foreach lv 0.05 0.15 0.25 0.35 0.5 0.65 0.75 0.85 0.95
  let tp = -999
  let tq = -999
  let tf = -999
  let t9 = -999
  let t8 = -999
  let t7 = -999
  let t6 = -999
  let t5 = -999
  let tx = -999
  let tuu = -999
  let t9f = -999
  meas tran tp when v(inp)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran tq when v(inu)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran t9 when v(xdp.b9)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran t8 when v(xdp.b8)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran t7 when v(xdp.b7)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran t6 when v(xdp.b6)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran t5 when v(xdp.b5)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran tx when v(xdp.bx)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran tuu when v(bu)=$lv rise=1 from=$&rise_from to=$&rise_to
  meas tran tf when v(inp)=$lv fall=1 from=$&fall_from to=$&fall_to
  meas tran t9f when v(xdp.b9)=$lv fall=1 from=$&fall_from to=$&fall_to
  let tau_bad = tau_bad + (tp eq -999) + (tq eq -999) + (t9 eq -999) + (t8 eq -999) + (t7 eq -999) + (t6 eq -999)
  let tau_bad = tau_bad + (t5 eq -999) + (tx eq -999) + (tuu eq -999) + (tf eq -999) + (t9f eq -999)
  let tau[k] = (16*(t9 - tp) + 8*(t8 - tp) + 4*(t7 - tp) + 2*(t6 - tp) + (t5 - tp) + (tx - tp))/32
  let skew[k] = abs(t9 - tx)
  let tauu[k] = tuu - tq
  let tauf[k] = t9f - tf
  let k = k + 1
end

let ns = 1e9
let lsb = 2.0/1024
let tau_0p05_ns = tau[0]*ns
let tau_0p25_ns = tau[2]*ns
let tau_0p5_ns = tau[4]*ns
let tau_0p75_ns = tau[6]*ns
let tau_0p95_ns = tau[8]*ns
let tau_max_ns = vecmax(tau)*ns
let tau_spread_ns = (vecmax(tau) - vecmin(tau))*ns
let tau_fall_max_ns = vecmax(tauf)*ns
let plate_skew_ns = vecmax(skew)*ns
let tg_tau_max_ns = vecmax(tauu)*ns
let tg_tau_spread_ns = (vecmax(tauu) - vecmin(tauu))*ns

* Tracking error estimate. Each side lags its input by tau(v) times the slope, and the input of
* the other side is 1 - v, so the differential lag is (tau(v) + tau(1 - v)) dv/dt. The mid-scale
* part 2 tau(0.5) is a fixed delay and no error; what is left, at -1 dBFS (0.4456 V a side) and
* 0.97 MHz, is taken at the levels 0.15 .. 0.35 that the sine crosses, in LSB (1.953 mV).
let amp = 0.5*10^(-1/20)
let omega = 2*pi*0.97e6
let e1 = abs(tau[1] + tau[7] - 2*tau[4])*omega*sqrt(amp^2 - 0.35^2)
let e2 = abs(tau[2] + tau[6] - 2*tau[4])*omega*sqrt(amp^2 - 0.25^2)
let e3 = abs(tau[3] + tau[5] - 2*tau[4])*omega*sqrt(amp^2 - 0.15^2)
let track_err_lsb = e1
if e2 > track_err_lsb
  let track_err_lsb = e2
end
if e3 > track_err_lsb
  let track_err_lsb = e3
end
let track_err_lsb = track_err_lsb/lsb

