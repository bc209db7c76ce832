offset_search: bisection of the comparator offset, on a decision of known offset

* OUTP is high and OUTN low when vos is above voff, the reverse below it. mode 1 gives no
* decision (both low), mode 2 both high; the low output is at low_n (OUTN) and low_p (OUTP).
.param vos = 0 voff = 0 mode = 0 low_p = 0 low_n = 0
VDDC vddc 0 1.2
VOUTP outp 0 {mode == 1 ? 0 : (mode == 2 ? 1.2 : (vos > voff ? 1.2 : low_p))}
VOUTN outn 0 {mode == 1 ? 0 : (mode == 2 ? 1.2 : (vos > voff ? low_n : 1.2))}
.tran 20p 64n

.control
set num_threads=1

* known offsets of both signs: the result within half its 39.0625 uV bracket
alterparam voff = 7.3e-3
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 7.3) le 0.01954 & abs(bracket - 39.0625) < 1e-3
  echo "case positive: pass"
else
  echo "case positive: fail (ok $&ok, $&offset mV, bracket $&bracket uV; expected 7.3 mV, 39.06 uV)"
end
alterparam voff = -23.1e-3
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset + 23.1) le 0.01954 & abs(bracket - 39.0625) < 1e-3
  echo "case negative: pass"
else
  echo "case negative: fail (ok $&ok, $&offset mV, bracket $&bracket uV; expected -23.1 mV, 39.06 uV)"
end

* out of range on either side
alterparam voff = 45e-3
source benches/lib/offset_search.ctl
if ok = 0
  echo "case above_range: pass"
else
  echo "case above_range: fail (ok, $&offset mV)"
end
alterparam voff = -45e-3
source benches/lib/offset_search.ctl
if ok = 0
  echo "case below_range: pass"
else
  echo "case below_range: fail (ok, $&offset mV)"
end

* garbled decisions
alterparam voff = 5e-3
alterparam mode = 1
source benches/lib/offset_search.ctl
if ok = 0
  echo "case both_low: pass"
else
  echo "case both_low: fail (ok, $&offset mV)"
end
alterparam mode = 2
source benches/lib/offset_search.ctl
if ok = 0
  echo "case both_high: pass"
else
  echo "case both_high: fail (ok, $&offset mV)"
end

* low outputs at 0.05 V pass, at 0.07 V (above a tenth of half the supply) they fail, on each side
alterparam mode = 0
alterparam low_p = 0.05
alterparam low_n = 0.05
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 5) le 0.01954
  echo "case low_outputs: pass"
else
  echo "case low_outputs: fail (ok $&ok, $&offset mV; expected 5 mV)"
end
alterparam low_n = 0.07
source benches/lib/offset_search.ctl
if ok = 0
  echo "case weak_outn: pass"
else
  echo "case weak_outn: fail (ok, $&offset mV)"
end
alterparam low_n = 0.05
alterparam low_p = 0.07
source benches/lib/offset_search.ctl
if ok = 0
  echo "case weak_outp: pass"
else
  echo "case weak_outp: fail (ok, $&offset mV)"
end
.endc
.end
