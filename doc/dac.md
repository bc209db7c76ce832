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
| unit Cu | cap_cmim 4 x 4 um, 24.64 fF typical (16 um2 at 1.5 fF/um2 plus 0.64 fF of edge) | |
| MSB segment, top on TOP | 16, 8, 4, 2, 1 Cu | D9..D5, sampled |
| extra unit, top on TOP | 1 Cu | sampled, then VSS |
| LSB segment, top on the bridge node BR | 16, 8, 4, 2, 1 Cu | D4..D0, at VSS while sampling |
| termination, on BR | 1 Cu | always VSS |
| bridge Cb, TOP to BR | cap_cmim 4 x 4.16 um, 25.6 fF typical, trimmed on the extracted array | |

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
taken off it. The first estimate of C_BR, 6 fF, gave Cb = 25.6 fF. On the drawn array most of
BR's load couples to the LSB segment's own bottom plates, which move with their bits and so
count with their units, and Cb is trimmed on the extracted array itself (The drawn array):
4 x 4.16 um, 25.6 fF at tt, about 1.04 Cu. The segment boundary error (seg_err_lsb: the D5 step
against D4..D0 plus one D0 step) is -0.014 LSB at tt in `dac_weights` on the extracted arrays.
In `cdac_array_dnl` it is -0.013 LSB at tt, -0.031 and -0.032 LSB at ss_cold and ss_hot (wcs
capacitors) and +0.004 LSB at ff_hot: Cb is trimmed at tt, and the edge capacitance of the units
does not scale with the area.

The drawing replaced the wire loads that spice/cdac.sp held while the array was a schematic
(TOP 15 fF, BR 6 fF, 1.5 fF a unit on each bottom plate): every bench now simulates the
extracted array, capacitances only (parasitics = "c"). Besides the MIM units, the extraction
gives (`signoff run signoff/cdac_array.toml -j 2` at commit 9c9a176, its pex netlist, the same
at every corner):

| node | extracted | where it goes |
|---|---|---|
| TOP | 33.9 fF | 10.9 fF to ground (VSS and substrate); 22.0 fF to the MSB segment's bottom plates, about 0.69 fF a unit (B9 11.00, B8 5.51, B7 2.78, B6 1.38, B5 0.67, BX 0.70); 0.97 fF to BR |
| BR | 36.6 fF | 13.2 fF to ground, with the termination's plate beside Cb; 21.3 fF to the LSB segment's bottom plates (B4 11.02, B3 5.50, B2 2.78, B1 1.38, B0 0.63); 1.03 fF to B9, whose unit in the MSB segment's top right corner is beside Cb's bottom plate; 0.97 fF to TOP |
| TOP to BR beside Cb | 0.97 fF | in parallel with Cb, trimmed out with it |
| bottom plates, in all | B9 87.3, B8 64.8, B7 23.2, B6 18.3, B5 5.2, BX 8.6; B4 80.2, B3 65.8, B2 22.9, B1 17.9, B0 4.2 fF | mostly to the next bits' plates and wires (B9 to B8 38.7 fF) and to ground (B9 14.6 fF); they load the plate drivers |
| NW (reset PMOS well) | 10 fF, still an estimate (spice/cdac_drive.sp) | about 60 um2 of well to substrate |

A bottom plate's coupling to TOP (or, in the LSB segment, to BR) adds straight to its bit's
weight, as a 2.8 % larger unit would; it leaves the weights binary only as far as it is the
same for every unit (The drawn array, Systematic DNL). With `cdac_array_dnl`'s loads (49 fF of
comparator input, the off reset switches) TOP carries 39.8 fF to ground besides its 32 units
and the comparator, and BR 35.9 fF besides its 32 units, at tt: the wiring to ground, the
bottom plates that stand still and the switches' junctions.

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

On the extracted comparator and arrays at tt (`signoff sim signoff/bansar.toml dac_weights
--corner tt -j 2`, layout at commit 9c9a176) the largest DNL is 0.053 LSB without mismatch and
the mid-scale DNL 0.015 LSB. Over the 30 mismatch samples the largest DNL is 0.086 to 0.482 LSB
(sample 20), the mid-scale DNL has a sigma of 0.24 LSB, the segment-boundary error 0.078 LSB and
one MSB unit's weight 0.178 %. With the first drawing the mid-scale code was 0.209 LSB narrow
without mismatch and the worst sample 0.645 LSB (The drawn array, Systematic DNL). `alpha` at tt
on the same arrays: alpha 0.906, Cs 810.5 fF, seg_err_lsb -0.019.

## The drawn array

![capacitor array of one side: MSB segment left, LSB segment right, Cb at the top of the middle column](cdac_array_layout.png)

The 66 units, Cb and the dummies of one side are one cell, `cdac_array`, drawn by a short Magic
script (layout/cdac_array.tcl) with one call of the kit's cap_cmim generator a unit, never an nx
or ny array, so that the extracted netlist keeps one device, and one mismatch draw, a unit. The
picture is `make layout-png`'s. The cell is 100.78 x 31.72 um, 3,196.7 um2 (the lvs check's
cdac_array.area_um2, against 3,500 um2 a side in the architecture, Phase 2, part A).

Floorplan, 17 columns by 4 rows at a pitch of 5.45 x 5.9 um (a 4 x 4 um MIM in 5.2 um of
Metal5, the Metal5 wide-line space across, a Via4 tab and its MIM clearance up):
- Columns 0 to 7 hold the MSB segment, 8 the dummy column and Cb, 9 to 16 the LSB segment. Each
  segment is in common centroid about its own centre (row 1.5, column 3.5): every bit in point-
  symmetric pairs, and the two single units of a segment (B5 and BX; B0 and the termination)
  share one pair. A bottom plate's coupling to TOP is not the same for every unit (Systematic
  DNL, below), so the 22 sides of a segment that face a dummy are shared by wire rather than by
  unit count: 10 to the 16-unit bit, 6 to the 8-unit bit, 2 each to the 4- and 2-unit bits and
  one to each single unit. The LSB segment's unit beside Cb is its termination, and the B4 unit
  that the pattern has there takes the termination's place.
- A ring of dummy units (both plates on VSS, MIM 2 um deep) surrounds the array, so that every
  unit sees the same MIM edge 1.45 um across and 1.9 um up. It is open only above columns 7 to 9,
  where TOP, Cb's bottom plate and BR come up.
- The segments are separated by column 8: three full dummy units on VSS, their TopMetal1 on VSS,
  with Cb above them. Without it, the TopMetal1 of TOP and BR would face each other along the
  segments' edge (about 24 um), adding 2 to 3 fF in parallel with Cb, 8 to 12 % of it, and a
  DNL of -2.5 to -3.7 LSB at every multiple of 32 with Cb set from BR's load to ground (design
  review, third round, Q5). With the column, the extracted TOP-to-BR coupling beside Cb's own
  plates is 0.97 fF, and it is trimmed out with Cb.
- TOP and BR are on TopMetal1 over their own segment's units only (the kit's MIM.e): necks 1.64 um
  wide join each unit's top plate to its four neighbours, and edge units get a stub to the
  pitch's middle so that they carry the metal of an inner unit. Necks cross the gaps between
  units only at a column's or row's centre, where no bottom-plate wire runs, so no TOP or BR
  metal lies over another net's wire outside a unit. TOP leaves at the top edge up the MSB
  segment's last column; BR at the top edge beside Cb.
- Each bottom plate (Metal5) has a Via4 tab below it onto a Metal4 wire down the right-hand side
  of its column, in one of four slots 0.42 um apart; the wires end on Metal3 buses, one a bit,
  under the bottom dummy band, and the eleven bottom-plate ports sit on those buses at the bottom
  edge, where cdac_drive will sit.

Cb is trimmed on the extracted array. The bench `cdac_array_dnl` (benches/cdac_array_dnl.sp)
drives each bottom plate through its plate driver's resistance, loads TOP with the comparator's
49 fF input and the off reset switch, and steps each bit alone; it prints the LSB segment's mean
unit against the MSB segment's, less 1/32, as ratio_err_pct, and the array's sign-off holds it
within 0.25 % (row bridge_ratio). Cb 4 um across and 4.10 um up gave -1.10 %, 4.20 um +1.15 %,
and 4.15 um +0.024 % at tt, +0.064 % at ss_cold, +0.072 % at ss_hot and -0.008 % at ff_hot
(`signoff run signoff/cdac_array.toml -j 2` at commit 933b2b8, SIGNOFF PASS). One 5 nm step of
Cb moves it about 0.11 %. Cb's MIM is 16.6 um2, about the 16.65 um2 of the schematic's first
estimate: BR's extracted load is six times the estimated 6 fF, but most of it couples to the LSB
segment's own bottom plates, which move with their bits. With the termination beside Cb instead
of a B4 unit (Systematic DNL, below) about 1 fF of that coupling no longer moves with B4, and
Cb went to 4.16 um: -0.020 % at tt, +0.044 % at ss_cold, +0.050 % at ss_hot and -0.081 % at
ff_hot.

The array's sign-off at tt (`signoff run signoff/cdac_array.toml -j 2` at commit 9c9a176,
SIGNOFF PASS), on the extracted array:

| figure | value |
|---|---|
| unit Cu (kit model, 4 x 4 um) | 24.64 fF |
| TOP to BR (Cb and the coupling beside it) | 26.59 fF |
| TOP to ground besides its 32 units and the comparator's 49 fF (wires, fringe to the bottom plates, reset switch) | 39.8 fF |
| BR to ground besides its 32 units (wires, fringe, bridge reset) | 35.9 fF |
| largest DNL from the bit weights | 0.050 LSB (0.050 to 0.075 over the corners) |
| mid-scale DNL (B9 against B8..B0 and one LSB) | -0.047 LSB |
| segment boundary error | -0.013 LSB |
| share of TOP's capacitance that the plates switch | 0.925 |

### Systematic DNL

Every unit is the same MIM device in the extracted netlist, so the bits' weights differ only by
what their bottom plates couple to TOP (to BR in the LSB segment) besides the MIM. That coupling
adds straight to the bit's weight. It is about 0.69 fF a unit, and it is not the same a unit:
- The unit's own surroundings. Extracted with the bottom-plate wires left out (a flat Magic
  extraction of the script so edited, not kept), an inner unit
  couples 0.687 fF to TOP, a unit with one side facing a dummy 0.652 to 0.655 fF and a corner
  unit 0.620 fF: 0.033 fF less for each side where the neighbour's top plate is a dummy's, on
  VSS, instead of TOP.
- The bit's wire. Each bit's Via4 tabs and Metal4 wire add about 0.035 fF for each column the
  wire runs down, and somewhat more for each further unit it serves there: 0.365 fF for the 8
  wires of B9's 16 units, 0.43 fF for the 13 wires of B8 to B5's 15 units. A bit of few units
  gets the most a unit, the MSB the least.

With the LSB segment trimmed to the MSB segment's mean unit, the mid-scale code's width less one
LSB is about 15.5 times the difference between a B9 unit's weight and the mean of the B8 to B5
units', so every 0.01 fF a unit that B9 couples less to TOP takes about 0.2 LSB off it. The
first drawing gave B9 12 of the 22 dummy-facing sides: B9 coupled 0.685 fF a unit against 0.693
fF for B8 to B5, 0.0025 fF of the difference from the sides and 0.0058 fF from the wires. B4's
unit in the LSB segment's top left corner, beside Cb, added 0.036 fF straight to TOP (Cb's top
plate), worth 0.045 LSB on B4, one of the bits below the MSB. A capacitance-only solution
of that extracted netlist (TOP and BR floating, every plate driven; not kept as a bench) put the
mid-scale code 0.222 LSB narrow, 0.163 LSB of it from the unequal coupling a unit and 0.045 LSB
from B4's coupling to TOP. The benches read 0.209 LSB (`dac_weights` at tt, nominal) and 0.264
to 0.286 LSB (`cdac_array_dnl`, which steps each bit alone from code 0 and reads the mid-scale
DNL about 0.06 LSB lower than `dac_weights`, whose weights are read with the tops balanced).

The units are now placed by that coupling: B9 on 10 sides, B8 on 6, B7 and B6 on 2 each, B5 and
BX on one each, still in common centroid and with the ring, the dummy column and Cb as they were.
B9 couples 0.6875 fF a unit against 0.689 fF for B8 to B5. That alone left the D4 carries
0.080 LSB too wide (`dac_weights` at tt, layout at commit fa87d21): B4's unit beside Cb coupled
0.036 fF to Cb's top plate and about 1 fF more to Cb's bottom plate (BR) than an inner unit,
+0.045 and +0.038 LSB on B4. The LSB segment therefore has its termination beside Cb, where that
coupling only loads BR, and the B4 unit in the termination's place; the pair stays point-
symmetric, and the segment's B0 unit moves from the bottom edge into the corner (less than
0.002 LSB). Cb was re-trimmed to 4.16 um for the 1 fF that no longer moves with B4. The MSB
segment's unit beside Cb, a B9 unit, couples 1.03 fF to BR, which weighs about 0.04 LSB on B9
through the bridge and is part of the balance above.

On the extracted arrays at tt (layout at commit 9c9a176) `dac_weights` gives a largest DNL of
0.053 LSB and a mid-scale DNL of 0.015 LSB (0.209 LSB before), and `cdac_array_dnl` 0.050 to
0.075 LSB over the corners, -0.047 LSB at mid-scale at tt (0.264 to 0.286 LSB before).

## Schematic against extracted

The figures that the array moves, first with the array as a schematic with estimated wire loads
(`signoff run signoff/bansar.toml` at commit 3ec26e7) and then with both sides' arrays drawn and
extracted (the same run at commit bca1f88, in CI on a clean clone). The comparator is extracted in
both. Each is the row's worst figure over its corners or samples, with where it fell.

| row | schematic, 3ec26e7 | extracted, bca1f88 | limit |
|---|---|---|---|
| alpha | 0.8904 (ss_hot) | 0.8958 (ss_hot) | at least 0.85 |
| dnl_max | 0.044 LSB (ff_hot) | 0.080 LSB (ff_hot) | at most 1 LSB |
| dnl_max_mismatch | 0.490 LSB (tt sample 5) | 0.482 LSB (tt sample 20) | at most 1 LSB |
| seg_err_sigma | 0.066 LSB | 0.078 LSB | at most 0.25 LSB |
| unit_weight_sigma | 0.156 % | 0.178 % | reported |
| sndr | 59.45 dB (ss_hot) | 59.28 dB (ss_hot) | at least 54 dB |
| sndr_mismatch | 59.06 dB (tt sample 15) | 58.68 dB (tt sample 3) | at least 54 dB |
| sndr_dac | 61.09 dB | 61.07 dB | at least 54 dB |
| node_excursion | 27.2 mV (ff_hot) | 37.1 mV (ff_hot) | at most 100 mV |
| top_droop | 0.138 LSB (ff_hot) | 0.144 LSB (ff_hot) | at most 0.25 LSB |
| model_match | 1 LSB (tt) | 1 LSB (tt, ss_hot, ff_hot) | at most 1 LSB |

Not every difference is the array's. Between the two runs the DAC was split into its array,
its drive and their parent, which renamed every unit, so the 30 mismatch samples draw other
values for the same seeds (dnl_max_mismatch, seg_err_sigma, unit_weight_sigma, sndr_mismatch).
The model's sampling lag is now measured on a conversion's own release (Real-number model), which
moves sndr, sndr_mismatch and model_match as well; the two causes were not run apart. The
convert bench now runs at a truncation-error tolerance of 3 in place of the 1 that XSPICE sets,
which moves node_excursion at ff_hot from 36.68 to 37.11 mV with every code the same; the rest,
27.2 to 36.7 mV, is the extracted array's. alpha rises because the drawn TOP carries less wire
than the 15 fF estimate, and dnl_max rises because the drawn units' coupling to TOP is not quite
the same a bit (Systematic DNL).

The plate drivers, the resets and the sampling switches are still schematics (cdac_drive, tg).
