offset_search: bisection of the comparator offset, on a decision of known offset

* OUTP is high and OUTN low when v(vos) is above the offset, the reverse below it: voff in the
* second CLKC cycle (from 30 ns), voff + dfirst in the first. mode 1 gives no decision (both
* low), mode 2 both high; the low output is at low_n (OUTN) and low_p (OUTP). Each case sets
* its parameters and resets; the search alters VVOS.
.param voff = 0 dfirst = 0 mode = 0 low_p = 0 low_n = 0
VDDC vddc 0 1.2
VVOS vos 0 0
BOUTP outp 0 V = {mode} == 1 ? 0 : ({mode} == 2 ? 1.2 : (v(vos) > (time < 30n ? {voff + dfirst} : {voff}) ? 1.2 : {low_p}))
BOUTN outn 0 V = {mode} == 1 ? 0 : ({mode} == 2 ? 1.2 : (v(vos) > (time < 30n ? {voff + dfirst} : {voff}) ? {low_n} : 1.2))
.save v(vddc) v(outp) v(outn)
.tran 20p 55n

.control
set num_threads=1

* known offsets of both signs: the result within half its 39.0625 uV bracket
alterparam voff = 7.3e-3
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 7.3) le 0.01954 & abs(bracket - 39.0625) < 1e-3
  echo "case positive: pass"
else
  echo "case positive: fail (ok $&ok, $&offset mV, bracket $&bracket uV; expected 7.3 mV, 39.06 uV)"
end
* nine first decisions, then both ends of a 4-step bracket and two bisections by the second
* cycle, each transient stopped once decided
if quick = 9 & full = 4 & stopped = 13
  echo "case bracket_first: pass"
else
  echo "case bracket_first: fail ($&quick first and $&full second decisions, $&stopped stopped; expected 9, 4, 13)"
end
alterparam voff = -23.1e-3
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset + 23.1) le 0.01954 & abs(bracket - 39.0625) < 1e-3
  echo "case negative: pass"
else
  echo "case negative: fail (ok $&ok, $&offset mV, bracket $&bracket uV; expected -23.1 mV, 39.06 uV)"
end

* first decisions 0.3 mV above and 1.1 mV below the second cycle's: the bracket moves, and the
* offset is the second cycle's
alterparam voff = 2.71e-3
alterparam dfirst = 0.3e-3
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 2.71) le 0.01954 & full > 4
  echo "case bracket_moves_down: pass"
else
  echo "case bracket_moves_down: fail (ok $&ok, $&offset mV, $&full second decisions; expected 2.71 mV, more than 4)"
end
alterparam voff = -11.37e-3
alterparam dfirst = -1.1e-3
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset + 11.37) le 0.01954 & full > 4
  echo "case bracket_moves_up: pass"
else
  echo "case bracket_moves_up: fail (ok $&ok, $&offset mV, $&full second decisions; expected -11.37 mV, more than 4)"
end

* first decisions past -40 mV, and first decisions 2 mV below an offset 0.1 mV under the top of
* the range, where the moving bracket reaches +40 mV: the whole bisection runs
alterparam voff = 3.3e-3
alterparam dfirst = -50e-3
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 3.3) le 0.01954 & whole = 1
  echo "case whole_bisection: pass"
else
  echo "case whole_bisection: fail (ok $&ok, $&offset mV, whole $&whole; expected 3.3 mV, 1)"
end
alterparam voff = 39.9e-3
alterparam dfirst = -2e-3
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 39.9) le 0.01954 & whole = 1
  echo "case bracket_at_range_end: pass"
else
  echo "case bracket_at_range_end: fail (ok $&ok, $&offset mV, whole $&whole; expected 39.9 mV, 1)"
end
alterparam dfirst = 0

* out of range on either side
alterparam voff = 45e-3
reset
source benches/lib/offset_search.ctl
if ok = 0
  echo "case above_range: pass"
else
  echo "case above_range: fail (ok, $&offset mV)"
end
alterparam voff = -45e-3
reset
source benches/lib/offset_search.ctl
if ok = 0
  echo "case below_range: pass"
else
  echo "case below_range: fail (ok, $&offset mV)"
end

* garbled decisions
alterparam voff = 5e-3
alterparam mode = 1
reset
source benches/lib/offset_search.ctl
if ok = 0
  echo "case both_low: pass"
else
  echo "case both_low: fail (ok, $&offset mV)"
end
alterparam mode = 2
reset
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
reset
source benches/lib/offset_search.ctl
if ok = 1 & abs(offset - 5) le 0.01954
  echo "case low_outputs: pass"
else
  echo "case low_outputs: fail (ok $&ok, $&offset mV; expected 5 mV)"
end
* an output at 0.05 V is above the stop's 0.03 V: every transient runs to its read time
if stopped = 0
  echo "case read_at_end: pass"
else
  echo "case read_at_end: fail ($&stopped transients stopped early)"
end
alterparam low_n = 0.07
reset
source benches/lib/offset_search.ctl
if ok = 0
  echo "case weak_outn: pass"
else
  echo "case weak_outn: fail (ok, $&offset mV)"
end
alterparam low_n = 0.05
alterparam low_p = 0.07
reset
source benches/lib/offset_search.ctl
if ok = 0
  echo "case weak_outp: pass"
else
  echo "case weak_outp: fail (ok, $&offset mV)"
end
.endc
.end
