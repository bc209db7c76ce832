*ng_script
* offset_decide: one decision of the comparator at the input difference x (const plot)

* cycles = 2: the second of two CLKC cycles at x (rise at 39.46 ns), read 15 ns after its rise;
* cycles = 1: the first (rise at 1 ns) alone, read the same way, which the search takes for a
* bracket only. The transient stops once the decision has regenerated (one output above 0.95 V,
* the other from 0 to 0.03 V, after the rise), since the latch holds it until CLKC falls
* 19.2 ns after the rise; otherwise it is read at its time. Out, in the const plot: d = +1 (OUTP
* rose: x is above the offset), -1 (OUTN rose) or 0 (no clean decision), and stopped counts the
* transients that stopped early. The deck drives INP - INN from the source VVOS, which is altered
* in place of a reset (a reset reads the whole deck again), and saves v(vddc), v(outp) and
* v(outn): the breakpoints go with delete all, and those three are saved again.
setplot const
if $cycles = 1
  set t_after = 1.05n
  set t_read = 16n
  set t_tran = 16.5n
else
  set t_after = 39.5n
  set t_read = 54.5n
  set t_tran = 55n
end
alter vvos dc = $&x
stop when time > $t_after when v(outp) > 0.95 when v(outn) < 0.03 when v(outn) >= 0
stop when time > $t_after when v(outn) > 0.95 when v(outp) < 0.03 when v(outp) >= 0
tran 20p $t_tran 0 50p
delete all
save v(vddc) v(outp) v(outn)
let vp = -1
let vn = -1
let t_end = time[length(time) - 1]
if t_end < $t_read
  let vp = v(outp)[length(time) - 1]
  let vn = v(outn)[length(time) - 1]
else
  meas tran vp find v(outp) at=$t_read
  meas tran vn find v(outn) at=$t_read
end
let vsup = v(vddc)
let half = 0.5*vsup[0]
let d = 0
if vp > half & vn < 0.1*half & vn >= 0
  let d = 1
end
if vn > half & vp < 0.1*half & vp >= 0
  let d = -1
end
set dstep = "$&d"
set early = "$&t_end"
setplot const
destroy all
let d = $dstep
if $early < $t_read
  let stopped = stopped + 1
end
