wake_settle: settled code, first good conversion and wake-up time from codes of known answer

* Conversion k ends at 0.5 us + k 0.5 us, PD is released at 0.9 us, the settled code is the median
* of conversions 8 to 12.
RDUMMY a 0 1k
VDUMMY a 0 0
.op

.control
set num_threads=1
let last_conv = 12
let settle_first = 8
let tpdf = 0.9e-6
let times = 0.5e-6 + 0.5e-6*vector(13)

* median 895 of 897 893 895 900 895, in that order and reversed; 900 is 5 LSB off
let codes = 0*vector(13) + 895
let codes[8] = 897
let codes[9] = 893
let codes[11] = 900
source benches/lib/wake_settle.ctl
if settled = 895 & first = 12 & abs(twake_us - 5.6) < 1e-9
  echo "case median: pass"
else
  echo "case median: fail (settled $&settled, first $&first, $&twake_us us; expected 895, 12, 5.6 us)"
end
let codes[8] = 895
let codes[9] = 900
let codes[11] = 893
let codes[12] = 897
source benches/lib/wake_settle.ctl
if settled = 895 & first = 10
  echo "case median_reversed: pass"
else
  echo "case median_reversed: fail (settled $&settled, first $&first; expected 895, 10)"
end

* five distinct codes: median 30, in both orders
let codes = 0*vector(13) + 30
let codes[8] = 10
let codes[9] = 50
let codes[11] = 20
let codes[12] = 40
source benches/lib/wake_settle.ctl
let first_a = first
let settled_a = settled
let codes[8] = 40
let codes[9] = 20
let codes[11] = 50
let codes[12] = 10
source benches/lib/wake_settle.ctl
if settled_a = 30 & settled = 30 & first_a = -1 & first = -1
  echo "case median_distinct: pass"
else
  echo "case median_distinct: fail (settled $&settled_a and $&settled, first $&first_a and $&first; expected 30, none)"
end

* a late glitch of 5 LSB at conversion 9
let codes = 0*vector(13) + 500
let codes[9] = 505
source benches/lib/wake_settle.ctl
if settled = 500 & first = 10 & abs(twake_us - 4.6) < 1e-9
  echo "case late_glitch: pass"
else
  echo "case late_glitch: fail (settled $&settled, first $&first, $&twake_us us; expected 500, 10, 4.6 us)"
end

* settling from below: 3 LSB short is out, 2 LSB either side is in
let codes = 0*vector(13) + 500
let codes[1] = 100
let codes[2] = 300
let codes[3] = 497
source benches/lib/wake_settle.ctl
if first = 4 & abs(twake_us - 1.6) < 1e-9
  echo "case three_below: pass"
else
  echo "case three_below: fail (first $&first, $&twake_us us; expected 4, 1.6 us)"
end
let codes[1] = 503
let codes[2] = 498
let codes[3] = 502
source benches/lib/wake_settle.ctl
if first = 2 & abs(twake_us - 0.6) < 1e-9
  echo "case three_above: pass"
else
  echo "case three_above: fail (first $&first, $&twake_us us; expected 2, 0.6 us)"
end

* the last conversion off the median
let codes = 0*vector(13) + 10
let codes[11] = 20
let codes[12] = 30
source benches/lib/wake_settle.ctl
if settled = 10 & twake_us = -1
  echo "case never_settles: pass"
else
  echo "case never_settles: fail (settled $&settled, $&twake_us us; expected 10, none)"
end

* missing or garbled inputs
let codes = 0*vector(13) + 500
let tpdf = -1
source benches/lib/wake_settle.ctl
if twake_us = -1
  echo "case no_release: pass"
else
  echo "case no_release: fail ($&twake_us us)"
end
let tpdf = 1.3e-6
source benches/lib/wake_settle.ctl
if twake_us = -1
  echo "case release_after: pass"
else
  echo "case release_after: fail ($&twake_us us)"
end
let tpdf = 0.9e-6
let codes[5] = -1
source benches/lib/wake_settle.ctl
if twake_us = -1
  echo "case unread_code: pass"
else
  echo "case unread_code: fail ($&twake_us us)"
end
let codes = 0*vector(10) + 500
source benches/lib/wake_settle.ctl
if twake_us = -1
  echo "case short_record: pass"
else
  echo "case short_record: fail ($&twake_us us)"
end
.endc
.end
