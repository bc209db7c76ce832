* dac_weights: bit weights of the two DAC sides at the comparator's input, and the DNL and INL they give

* Both cdac sides as the converter drives them (DN = not DP after the SMP fall, both zero while
* tracking), the comparator on the tops with its latch in reset, spice/bias.sp for VCMT.
* A step of one bit alone moves the tops up to 0.45 V apart, where the preamplifier saturates and
* its input capacitance (Miller) is not what it is with the tops balanced: weights read that way
* were up to 5 % off at tt (DNL 7 LSB). Every transition is decided with the tops balanced, so
* each step is read there instead. Ten slots of 6 T each, slot s for bit k = 9 - s: track 2.5 T with
* INP - INN = VREF 2^(k-9) (0 for bit 9) about 0.5 V, TRST falls at 2.5 T, SMP at 3 T; then
* the codes A, B, A a cycle each, A = 512 + 2^k - 1 and B = 512 + 2^k (511 and 512 for bit 9),
* which the sampled input balances. The step is bit k's major carry, d_k = w_k - sum of the
* weights below it, read as TOPP - TOPN at B less the mean of both A (a linear drift of the
* floating tops drops out). Then w_0 = d_0 and w_k = d_k + w_(k-1) + ... + w_0. Slot 4 (bit 5)
* is the LSB segment whole against the MSB unit: the segment boundary.

.include spice/cdac.sp
.include spice/tg.sp
.include spice/bias.sp
.include spice/comparator.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4
.param tclk=38.46n te=80p tslot={6*tclk}

* supplies, reference current, reference
VDDD vddd 0 {vdd}
VDDC vddc 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VVREF vref_src 0 {vref}
RVREF vref_src vref 2
CVREF vref 0 100p
VPDI pdi 0 {0 + 0}

* bias, comparator on both tops, latch in reset
XBIAS iref pdi vbn vcmt vddc 0 bias
* trim at mid-code (64)
XCMP topp topn clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
XHOLD outp outn comp compb vddc 0 srlatch
VCLKC clkc_src 0 {0 + 0}
RCLKC clkc_src clkc 100

* input difference, stepped 1 ns into each slot's track
VDIFF vdiff 0 PWL(0 0 {1*tslot} 0 {1*tslot+1n} {vref/2} {2*tslot} {vref/2} {2*tslot+1n} {vref/4} {3*tslot} {vref/4}
+ {3*tslot+1n} {vref/8} {4*tslot} {vref/8} {4*tslot+1n} {vref/16} {5*tslot} {vref/16} {5*tslot+1n} {vref/32}
+ {6*tslot} {vref/32} {6*tslot+1n} {vref/64} {7*tslot} {vref/64} {7*tslot+1n} {vref/128} {8*tslot} {vref/128}
+ {8*tslot+1n} {vref/256} {9*tslot} {vref/256} {9*tslot+1n} {vref/512})
BINP inp_src 0 V = 0.5 + 0.5*v(vdiff)
BINN inn_src 0 V = 0.5 - 0.5*v(vdiff)
RINP inp_src inp 100
RINN inn_src inn 100

* phases, each slot: TRST falls at 2.5 T, SMP at 3 T, both rise at 6 T
VTRST trst_src 0 PULSE({vdd} 0 {2.5*tclk} {te} {te} {3.5*tclk-te} {tslot})
RTRST trst_src trst 100
VSMP smp_src 0 PULSE({vdd} 0 {3*tclk} {te} {te} {3*tclk-te} {tslot})
RSMP smp_src smp 100

* code windows, each slot: LEV while the code is set (3 T to 6 T), BWIN at code B (4 T to 5 T)
VLEV lev 0 PULSE(0 {vdd} {3*tclk} {te} {te} {3*tclk-te} {tslot})
VBWIN bwin 0 PULSE(0 {vdd} {4*tclk} {te} {te} {tclk-te} {tslot})

* DP: bit 9 is B in slot 0 and set after it; bit j < 9 is set in A for the slots of the bits
* above it (s < 9 - j), in B for its own (s = 9 - j), clear after. The slot number changes only
* while tracking, when LEV and BWIN are low, so every edge is theirs. DN = LEV - DP.
.func slot() {floor(time/tslot)}
BP9 p9 0 V = slot() < 0.5 ? v(bwin) : v(lev)
BP8 p8 0 V = slot() < 0.5 ? v(lev) - v(bwin) : (slot() < 1.5 ? v(bwin) : 0)
BP7 p7 0 V = slot() < 1.5 ? v(lev) - v(bwin) : (slot() < 2.5 ? v(bwin) : 0)
BP6 p6 0 V = slot() < 2.5 ? v(lev) - v(bwin) : (slot() < 3.5 ? v(bwin) : 0)
BP5 p5 0 V = slot() < 3.5 ? v(lev) - v(bwin) : (slot() < 4.5 ? v(bwin) : 0)
BP4 p4 0 V = slot() < 4.5 ? v(lev) - v(bwin) : (slot() < 5.5 ? v(bwin) : 0)
BP3 p3 0 V = slot() < 5.5 ? v(lev) - v(bwin) : (slot() < 6.5 ? v(bwin) : 0)
BP2 p2 0 V = slot() < 6.5 ? v(lev) - v(bwin) : (slot() < 7.5 ? v(bwin) : 0)
BP1 p1 0 V = slot() < 7.5 ? v(lev) - v(bwin) : (slot() < 8.5 ? v(bwin) : 0)
BP0 p0 0 V = slot() < 8.5 ? v(lev) - v(bwin) : v(bwin)
BN9 n9 0 V = v(lev) - v(p9)
BN8 n8 0 V = v(lev) - v(p8)
BN7 n7 0 V = v(lev) - v(p7)
BN6 n6 0 V = v(lev) - v(p6)
BN5 n5 0 V = v(lev) - v(p5)
BN4 n4 0 V = v(lev) - v(p4)
BN3 n3 0 V = v(lev) - v(p3)
BN2 n2 0 V = v(lev) - v(p2)
BN1 n1 0 V = v(lev) - v(p1)
BN0 n0 0 V = v(lev) - v(p0)

* bits through the logic's source resistance
RDP9 p9 dp9 100
RDP8 p8 dp8 100
RDP7 p7 dp7 100
RDP6 p6 dp6 100
RDP5 p5 dp5 100
RDP4 p4 dp4 100
RDP3 p3 dp3 100
RDP2 p2 dp2 100
RDP1 p1 dp1 100
RDP0 p0 dp0 100
RDN9 n9 dn9 100
RDN8 n8 dn8 100
RDN7 n7 dn7 100
RDN6 n6 dn6 100
RDN5 n5 dn5 100
RDN4 n4 dn4 100
RDN3 n3 dn3 100
RDN2 n2 dn2 100
RDN1 n1 dn1 100
RDN0 n0 dn0 100

XDP topp inp vcmt smp trst dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vddd 0 cdac
XDN topn inn vcmt smp trst dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vddd 0 cdac

.save v(topp) v(topn)

.control
set num_threads=1
tran 0.5n 2307.6n
let top_diff = v(topp) - v(topn)

* TOPP - TOPN 1 ns before the end of each level: A at 4 T, B at 5 T, A at 6 T of each slot
let tclk = 38.46e-9
let carry = vector(10)
let top_a = vector(10)
let missing = 0
let s = 0
while s lt 10
  let level_a1 = -999
  let level_b = -999
  let level_a2 = -999
  let t_a1 = (6*s + 4)*tclk - 1e-9
  let t_b = (6*s + 5)*tclk - 1e-9
  let t_a2 = (6*s + 6)*tclk - 1e-9
  meas tran level_a1 find top_diff at=$&t_a1
  meas tran level_b find top_diff at=$&t_b
  meas tran level_a2 find top_diff at=$&t_a2
  let missing = missing + (level_a1 eq -999) + (level_b eq -999) + (level_a2 eq -999)
  let carry[9 - s] = level_b - 0.5*(level_a1 + level_a2)
  let top_a[s] = level_a1
  let s = s + 1
end
if missing gt 0
  echo "ERROR dac_weights: $&missing level measures failed"
  quit 1
end

* weights from the major carries, LSB first
let weight = vector(10)
let below = 0
let k = 0
while k lt 10
  let weight[k] = carry[k] + below
  let below = below + weight[k]
  let k = k + 1
end

source benches/lib/dnl_from_weights.ctl
if weights_ok eq 0
  echo "ERROR dac_weights: a weight is missing or not positive"
  quit 1
end

* segment boundary: the step from code 31 to 32 (its major carry) less 1 LSB
let seg_err_lsb = carry[5]/lsb - 1
* mismatch checks: one MSB unit against its nominal 32 LSB, and the mid-scale step (code 511)
let w5_rel_err_pct = (weight_lsb[5]/32 - 1)*100
let dnl_mid_lsb = dnl[510]
let lsb_mv = lsb*1000
* TOPP - TOPN at code 511 with 0 V sampled (slot 0) and at code 767 with VREF/2 (slot 1): the
* model takes its zero and its input gain from them
let top_511_mv = top_a[0]*1000
let top_767_mv = top_a[1]*1000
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
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "seg_err_lsb = $&seg_err_lsb"
echo "dnl_mid_lsb = $&dnl_mid_lsb"
echo "w5_rel_err_pct = $&w5_rel_err_pct"
echo "lsb_mv = $&lsb_mv"
echo "top_511_mv = $&top_511_mv"
echo "top_767_mv = $&top_767_mv"
.endc
.end
