node_excursion: TOPP, TOPN and both bridge nodes past the rails, from signals of known peaks

* The nodes sit in the converter's hierarchy (xdut.xana.topp, xdut.xana.xdacp.br) as copies of
* PWL sources. TRST falls at 100 ns; each node spikes to pre at 50 ns (before it, so ignored),
* peaks to p0..p3 at 200..350 ns and dips to l0..l3 at 400..550 ns. The supply is 1.2 V.
.param p0 = 1.1 p1 = 1.1 p2 = 1.1 p3 = 1.1 l0 = 0.1 l1 = 0.1 l2 = 0.1 l3 = 0.1
.param pre = 0.5 trst_end = 0

.subckt dac_stub in
EBR br 0 in 0 1
.ends
.subckt ana_stub tp tn bp bn
ETOPP topp 0 tp 0 1
ETOPN topn 0 tn 0 1
XDACP bp dac_stub
XDACN bn dac_stub
.ends
.subckt converter_stub trst tp tn bp bn
ETRST trst_l 0 trst 0 1
XANA tp tn bp bn ana_stub
.ends

VTRST trst 0 pwl(0 1.2 100n 1.2 100.1n {trst_end} 600n {trst_end})
VTP tp 0 pwl(0 0.5 50n 0.5 51n {pre} 52n 0.5 200n 0.5 201n {p0} 202n 0.5 400n 0.5 401n {l0} 402n 0.5 600n 0.5)
VTN tn 0 pwl(0 0.5 250n 0.5 251n {p1} 252n 0.5 450n 0.5 451n {l1} 452n 0.5 600n 0.5)
VBP bp 0 pwl(0 0.5 300n 0.5 301n {p2} 302n 0.5 500n 0.5 501n {l2} 502n 0.5 600n 0.5)
VBN bn 0 pwl(0 0.5 350n 0.5 351n {p3} 352n 0.5 550n 0.5 551n {l3} 552n 0.5 600n 0.5)
XDUT trst tp tn bp bn converter_stub

.tran 100p 600n

.control
set num_threads=1
let vhalf = 0.6
let vsup = 1.2

* highest peak 1.25 V on each node in turn, lows at -0.02 V: 50 mV, from the peak
let peaks = vector(4)
let peaks[0] = 1.25
let peaks[1] = 1.21
let peaks[2] = 1.22
let peaks[3] = 1.23
let failures = 0
let k = 0
while k < 4
  let i = 0
  while i < 4
    let j = i + k - 4*floor((i + k)/4)
    let value = peaks[j]
    alterparam p$&i = $&value
    alterparam l$&i = -0.02
    let i = i + 1
  end
  reset
  tran 100p 600n
  let exc_mv = -99
  source benches/lib/node_excursion.ctl
  if abs(exc_mv - 50) > 1e-6 | abs(hi_v - 1.25) > 1e-9 | abs(lo_v + 0.02) > 1e-9
    echo "peak 1.25 V on node $&k: $&exc_mv mV, $&hi_v V, $&lo_v V; expected 50 mV, 1.25 V, -0.02 V"
    let failures = failures + 1
  end
  let k = k + 1
end
if failures = 0
  echo "case peak_each_node: pass"
else
  echo "case peak_each_node: fail ($&failures of 4 rotations)"
end

* lowest dip -0.07 V on each node in turn, peaks at 1.21 V: 70 mV, from the dip
let failures = 0
let k = 0
while k < 4
  let i = 0
  while i < 4
    let value = -0.01*(1 + i + k - 4*floor((i + k)/4))
    if i = k
      let value = -0.07
    end
    alterparam l$&i = $&value
    alterparam p$&i = 1.21
    let i = i + 1
  end
  reset
  tran 100p 600n
  let exc_mv = -99
  source benches/lib/node_excursion.ctl
  if abs(exc_mv - 70) > 1e-6 | abs(hi_v - 1.21) > 1e-9 | abs(lo_v + 0.07) > 1e-9
    echo "dip -0.07 V on node $&k: $&exc_mv mV, $&hi_v V, $&lo_v V; expected 70 mV, 1.21 V, -0.07 V"
    let failures = failures + 1
  end
  let k = k + 1
end
if failures = 0
  echo "case dip_each_node: pass"
else
  echo "case dip_each_node: fail ($&failures of 4 rotations)"
end

* inside the rails
let i = 0
while i < 4
  alterparam p$&i = 1.1
  alterparam l$&i = 0.1
  let i = i + 1
end
reset
tran 100p 600n
let exc_mv = -99
source benches/lib/node_excursion.ctl
if exc_mv = 0 & abs(hi_v - 1.1) < 1e-9 & abs(lo_v - 0.1) < 1e-9
  echo "case inside_rails: pass"
else
  echo "case inside_rails: fail ($&exc_mv mV, $&hi_v V, $&lo_v V; expected 0 mV, 1.1 V, 0.1 V)"
end

* a 1.5 V spike before TRST falls
alterparam pre = 1.5
reset
tran 100p 600n
let exc_mv = -99
source benches/lib/node_excursion.ctl
if exc_mv = 0
  echo "case before_release: pass"
else
  echo "case before_release: fail ($&exc_mv mV, expected 0)"
end

* TRST never falls
alterparam pre = 0.5
alterparam trst_end = 1.2
reset
tran 100p 600n
let exc_mv = -99
source benches/lib/node_excursion.ctl
if exc_mv = -1
  echo "case no_trst_fall: pass"
else
  echo "case no_trst_fall: fail ($&exc_mv mV)"
end
.endc
.end
