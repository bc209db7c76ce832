# DAC and sampling switches

Each side of the converter has one `cdac` (spice/cdac.sp): a bridged capacitor array of
cap_cmim units, the bottom-plate sampling switches (`tg`, spice/tg.sp), the top-plate and
bridge-node resets, and one driver on VREF for each bottom plate. The two sides share VCMT
and the comparator. The input is sampled on the bottom plates. TOP is released first, when TRST
falls at a CLK rise, and that edge is the sampling instant. SMP falls half a cycle later, and
only then do the drivers take the MSB trial.

Every figure below comes from one of three benches: `alpha` (benches/alpha.sp, one side loaded by
the real comparator and srlatch, VCMT from spice/bias.sp), and `sampling` and `top_hold`
(benches/sampling.sp and benches/top_hold.sp, both sides and the comparator, as in the
converter). The figures of `top_hold` were the sampling bench's until it was split in two. The figures are from the whole sign-off
run `signoff run signoff/bansar.toml` at commit 89e8db5. They are schematic simulations with
estimated wire loads.

## Capacitor array

| part | value | plates |
|---|---|---|
| unit Cu | cap_cmim 4 x 4 um, 24.6 fF typical (16 um2 at 1.5 fF/um2 plus 0.64 fF of edge) | |
| MSB segment, top on TOP | 16, 8, 4, 2, 1 Cu | D9..D5, sampled |
| extra unit, top on TOP | 1 Cu | sampled, then VSS |
| LSB segment, top on the bridge node BR | 16, 8, 4, 2, 1 Cu | D4..D0, at VSS while sampling |
| termination, on BR | 1 Cu | always VSS |
| bridge Cb, TOP to BR | cap_cmim 4.08 x 4.08 um, 25.6 fF typical | |

The sampled capacitance is Cs = 32 Cu, so the full scale stays 2.0 Vpp. Every unit is its own
instance, so a mismatch run draws each one.

The unit is set by the top-plate attenuation. TOP also carries the extra unit, the LSB segment
through the bridge (about 1 Cu), the reset switch, the wire and the comparator's input, whose
capacitance follows the input pair's operating point. With 4 x 4 um units alpha stays near 0.9
at every corner, and the sampled capacitance is 711 fF even at the low capacitor corner (bcs).

The bridge follows from the weight of an LSB unit. A unit of the LSB segment moves TOP by Cb / (CL + Cb) of
what an MSB unit does, where CL is all that loads BR to ground: the 32 LSB-side units and BR's
wire. Binary weights need 1/32, so Cb = (32 Cu + C_BR) / 31. A load on BR to ground therefore
makes Cb larger by C_BR / 31. Only a capacitance in parallel with Cb, from BR to TOP, would be
taken off it. With C_BR estimated at 6 fF, Cb is 25.6 fF, about 1.04 Cu. The segment boundary
error that `alpha` measures (seg_err_lsb: the D5 step against D4..D0 plus one D0 step) is within
0.033 LSB at every corner. It is largest at the capacitor corners, because the edge capacitance
of the units does not scale with the area.

Wire loads are plain capacitors in the netlist until the block is drawn:

| node | estimate | basis |
|---|---|---|
| TOP | 15 fF | about 300 um of TopMetal1 and Metal5 at 0.05 fF/um over the 33 MSB-side units and Cb, and on to the comparator |
| BR | 6 fF | about 120 um over the LSB units, the bottom plate of Cb and the drain of the bridge reset |
| each bottom plate | 1.5 fF a unit | its Metal5 plate and about 10 um of lower metal to the switches |
| NW (reset PMOS well) | 10 fF | about 60 um2 of well to substrate |

## Sampling switch

At ss_cold the two devices of a transmission gate only just meet near 0.6 V. Below it the NMOS
conducts and the PMOS is off, above it the reverse. The kit's reverse short-channel effect helps
the NMOS: at 0.5 um its threshold at ss_cold, with 0.6 V on the source, is about 0.45 V against
0.59 V at 0.13 um. Beyond about 0.5 um the mobility loss outweighs the lower threshold. For the
PMOS, 0.3 um and twice the NMOS width come within a few percent of the least peak resistance
for the total width. These device figures come from operating-point sweeps of single devices,
which are not kept as benches. Even so, the tau of a unit at 0.6 V is about nine times that at
0 V, and no width ratio flattens it. The spread limit (0.3 ns) therefore sets the width, not the
tau limit (2 ns). The switch of a unit is NMOS 1.6/0.5 um and PMOS 3.2/0.3 um, and its peak tau
is 0.27 ns at ss_cold (tg_tau_max_ns). Every plate's switch is that
unit scaled with the plate, in fingers of the same width, so all plates share one tau
(plate_skew_ns stays under 0.01 ns).

The `sampling` bench ramps INP from 0 to 1 V at 10 mV/ns through 100 ohm. The tau at a level is
the delay from the VIN pin to the plate, weighted by each plate's share of Cs.

| figure (sampling; top_droop and reset_residual from top_hold) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tau at 0.05 V, ns | 0.033 | 0.027 | 0.045 | 0.035 |
| tau at 0.25 V, ns | 0.045 | 0.049 | 0.077 | 0.045 |
| tau at 0.5 V, ns | 0.076 | 0.136 | 0.153 | 0.061 |
| tau at 0.75 V, ns | 0.103 | 0.155 | 0.171 | 0.066 |
| tau at 0.95 V, ns | 0.074 | 0.072 | 0.092 | 0.065 |
| tau_max_ns | 0.103 | 0.267 | 0.195 | 0.066 |
| tau_spread_ns | 0.070 | 0.241 | 0.150 | 0.031 |
| tau_fall_max_ns, falling ramp | 0.120 | 0.280 | 0.245 | 0.074 |
| track_err_lsb | 0.015 | 0.116 | 0.105 | 0.014 |

The tracking error is an estimate from those taus. Each side lags by tau(v) times its slope.
The other side's input is 1 - v, so the differential lag is (tau(v) + tau(1 - v)) dv/dt. The
part at mid-scale is a fixed delay. What is left is taken at the levels that a -1 dBFS,
0.97 MHz sine crosses. The limit is 0.25 LSB. The estimate uses the rising ramp only. Since the tg
gates are held by weak devices (see the plate drivers below), they follow the input a little, so
the rising taus are lower and the falling ones higher than with a hard-driven gate. An estimate
from the falling taus is not made yet.

## Top-plate reset

At ss_cold VCMT is about 0.61 V, where an NMOS with its gate at 1.08 V and a PMOS with its gate at
VSS both have little overdrive. The reset switch is a transmission gate of long devices (NMOS
4/1 um, PMOS 8/1 um). Its PMOS sits in a well of its own that follows TRST. While resetting, the
well is on VCMT, so the PMOS has no body effect and keeps 0.18 V of overdrive at ss_cold. With
the well on VDDA it would have about 0.11 V (device sweep). During the conversion the well is on
VDDA. A first version left
the well on VCMT. At ff_hot its drain junction then conducted with TOP 0.45 V above VCMT, and
TOP fell by 2 mV over a conversion (1.25 LSB). With the switched well the worst droop is 0.15 LSB.

The bridge node is reset by a minimum NMOS to VSS, which leaks least when off.

| figure (sampling; top_droop and reset_residual from top_hold) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vcmt_v, from spice/bias.sp | 0.600 | 0.612 | 0.649 | 0.594 |
| rst_ov_p_mv, reset PMOS overdrive at VCMT | 248 | 184 | 284 | 322 |
| rst_ov_n_mv, reset NMOS overdrive at VCMT | 284 | 65 | 103 | 495 |
| top_droop_lsb, one TOP held 423 ns at the MSB trial, input 0 or 1 V | 0.022 | 0.001 | 0.081 | 0.149 |
| reset_residual_lsb, TOPP - TOPN after 2.5 cycles of track | 0 | 0 | 0.0001 | 0 |

## Plate drivers and timing

Each plate is driven by an inverter whose source is VREF, with its two gates split. The pull-up
gate is NAND(Dk, SMPXB) and the pull-down gate is NOR(Dk, SMPX). SMPX is high while SMP or a
copy delayed by about 1 ns is high, and the tgs conduct only while both are high. So the tg
opens before a driver closes, and the driver opens before the tg closes. The LSB plates, which
sit at VSS while sampling, have plain inverters on VREF. Drivers are scaled per unit (PMOS 0.3
um, NMOS 0.15 um, minimum length). Their off pull-up sits with its gate at VDDA, above its VREF
source, so it leaks picoamperes. This needs no header switch on VREF.

The tgs turn on slowly and off fast. At a track start the plates step from the last code's
levels to the new input, which can be nearly a full swing between two samples of a signal near
Nyquist. The top-plate reset takes a few ns to pull TOP back, so with a sub-ns plate edge TOP
followed alpha times the step first. Its EN and ENB inverters therefore have a weak, 0.5 um long
device on the turn-on side and a strong one on the turn-off side. With this, the highest a top
goes is its level at the MSB trial of a full-scale input, VCMT + alpha VREF/2 (convert,
node_max_v 1.096 V at ss_hot, 16 mV past VDDA). The turn-off edge, which has to open the tg
before a plate driver closes, is as fast as before. The weakly held gates follow the input a
little through the channel, so the rising-ramp tau in the sampling bench fell at ss_cold (0.19
to 0.14 ns at 0.5 V) and the falling one rose (tau_fall_max_ns 0.263 to 0.280 ns).

| figure (alpha) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| alpha | 0.903 | 0.903 | 0.893 | 0.898 |
| cs_ff | 788 | 865 | 865 | 711 |
| ctop_ff | 873 | 958 | 969 | 792 |
| drv_tau_ns, B9 from 2 % to 63 % of VREF | 0.40 | 0.52 | 0.52 | 0.30 |
| settle_ns, D9 edge to TOP within 0.25 LSB | 6.3 | 8.6 | 2.0 | 5.3 |
| bbm_ns, tg off to pull-down on | 0.79 | 0.94 | 1.21 | 0.65 |
| mbb_ns, pull-down off to tg on | 1.81 | 2.25 | 2.94 | 1.49 |
| br_max_v, br_min_v | 0.944, -0.020 | 0.944, -0.018 | 0.943, -0.017 | 0.939, -0.022 |
| seg_err_lsb | 0.010 | -0.009 | -0.019 | 0.033 |
| gain_err_lsb, D9 step against half the sampled swing | 0.086 | 0.076 | 0.207 | 0.038 |

The settling limit is T/2 less 3 ns, 16.2 ns. The slow tail after a 0.45 V MSB step comes from
the comparator's preamplifier outputs settling through its input capacitance. alpha is taken
from two samples 0.5 V apart that are read at the MSB trial, each against TOP's own level at its
sampling instant. Cs is the charge that VCMT delivers through the reset switch while the tracked
input steps by 0.5 V, and Ctop = Cs / alpha.

## Power-down

In power-down the logic holds SMP low, TRST high and every Dk low. Every plate and BR then sit at
VSS and every VREF pull-up is off with its gate at VDDA.

| figure (alpha, mean over 200 ns in power-down) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ipd_vref_na | 0.0002 | -0.0001 | 0.085 | -0.028 |
| ipd_vdda_na | 1.3 | 0.14 | 1.5 | 30 |
| ipd_vin_na, input at 0.75 V | 11 | 0.015 | 31 | 510 |

At ff_hot the VREF figure is a junction current of about 28 pA flowing back into VREF. At the
crossing of the fast corner with 85 C and 1.08 V, where the pull-up gates sit only 0.08 V above
VREF, it is 8.2 nA (`--corner ff_hot --at vdd=1.08`). The VDDA leakage is that of the gates that
set the switch phases. The devices that are off in power-down are minimum-length NMOS (least
off-current for this kit's NMOS) or PMOS of 0.3 um or longer (PMOS off-current falls with
length). The exception is the weak 0.5 um NMOS in ENB's inverter, which is there for the slow
turn-on and raised ipd_vdda_na at ff_hot from 28 to 30 nA. The input current is not part of the
power-down figure. The off sampling NMOS (51 um at 0.5 um a side) pass it from the input source
into the grounded plates.

## Weights and matching

The `dac_weights` bench (benches/dac_weights.sp) drives both sides as the converter does and
reads each bit's weight at the comparator's input with the tops balanced, where every real
decision is made. For bit k it samples an input that balances the code pair 512 + 2^k - 1 and
512 + 2^k, and reads the major-carry step between them. Each weight is that step plus the
weights below it. Steps of one bit alone, from code 0, read weights up to 5 % off, because the
preamplifier's input capacitance changes when its inputs are far apart (Design failures, DAC
weights). The DNL and INL of all 1024 codes follow from the weights, with an endpoint fit.

Without mismatch the weights are binary to 0.05 LSB, and the largest DNL is 0.044 LSB at ff_hot.
The sign-off's 30 fixed-seed mismatch samples at tt give a largest DNL of 0.114 to 0.490 LSB
and a segment-boundary error sigma of 0.066 LSB (`signoff run signoff/bansar.toml` at commit
e1b7c07, on the extracted comparator). A first set of 30 samples,
drawn with the schematic comparator in the netlist, reached 1.026 LSB in one sample, a code 2.03
LSB wide at 511 (Design failures, DAC weights). Over that first set the mid-scale DNL had a
sigma of 0.40 LSB against 0.32 LSB by hand, one MSB unit's weight a sigma of 0.22 %, and the
segment-boundary error a sigma of 0.088 LSB against the 0.25 LSB target. The sign-off now
prints the last two over its own samples (rows seg_err_sigma and unit_weight_sigma).

## Not yet run

The block is not drawn, so every wire load above is an estimate, and Cb must be set again
against the extracted load on BR.
