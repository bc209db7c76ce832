# Comparator and bias: hand design

The comparator (`spice/comparator.sp`) is one leaf cell of three stages: a static NMOS-input
preamplifier with an active load, a clocked positive-feedback latch, and an inverter buffer. Its
sizes come from the open-loop hand method of "A two-stage open-loop CMOS comparator: hand
design, simulation and layout" (section Design methodology). We split the gain between the
stages, set the current of each output node from its RC at half an LSB of overdrive, and
lengthen the input pair for gain and matching (its section Gain). The three-stage split follows
"Design of Three Stage Comparator for High Speed Conversion using CMOS Technology" (sections 2.1
to 2.3). The bias (`spice/bias.sp`) feeds the preamplifier's tail and the DAC's top-plate common
mode VCMT from the 10 uA reference current.

## Circuit

Device names here drop the X of the netlist (M1A is XM1A). The preamplifier is the pair M1A/M1B
(gates INP and INN, drains PA and PB) on a tail of twelve bias units. Each output has a
diode-connected PMOS (M3) and a cross-coupled PMOS (M4) at 0.75 of its width. The cross-coupled
pair cancels three quarters of the diode's conductance, which raises the gain without a
common-mode feedback loop, and the output common mode stays one PMOS gate-source voltage below
VDDA. The gain stays finite (no hysteresis) as long as M4 is narrower than M3, and the ratio
holds at every corner because both carry the same VSG at balance.

The latch is a clocked tail (CLKC), an NMOS input pair driven by PB and PA, and two
cross-coupled inverters whose outputs XA and XB are reset to VDDA, together with the pair's
drains, while CLKC is low. It draws current only while it decides. The buffer is one inverter on
each of XA and XB, so OUTP and OUTN are low in reset. When INP is above INN, PA falls and PB
rises, the input fed by PB pulls XA down first, and OUTP rises.

In power-down (PDI high) a minimum-length switch (XMSW) opens the preamplifier's only static
branch, the tail gate line is pulled to VSS, and PA and PB are pulled to VDDA so that the loads
carry nothing. The switch is short because the kit's reverse short-channel effect makes long
devices leak more at ff_hot, not less. PDIB comes from an inverter on VDDA inside the cell.

## Kit figures used

| quantity | value | source |
|---|---|---|
| gate capacitance | 14.3 fF/um^2, overlap 0.45 fF/um | the kit's PSP model (cox, cgov) |
| threshold mismatch, one device | NMOS 3.9 mV um, PMOS 2.2 mV um over sqrt(W L) | the kit's mismatch library |
| current-factor mismatch | NMOS 0.5 %, PMOS 0.33 % over sqrt(W L) | the kit's mismatch library |
| gm/Id at the operating point | input pair 15 /V (1.9 uA per square), load 10 /V | DC operating point at tt |
| Early voltage | NMOS L = 1 um about 5.5 V, PMOS L = 0.5 um about 2 V | DC operating point at tt |
| off current at ff_hot, Vgs = 0 | NMOS 1.9 nA/um and PMOS 4.3 nA/um at L = 0.13 um, NMOS 12 nA/um at L = 1 um | DC sweep of the kit's model |
| threshold at 100 nA per square, NMOS | 0.36 V at L = 0.13 um, 0.17 V at L = 1 um (tt), 0.27 V at L = 1 um (ss_cold) | DC sweep of the kit's model |

## Gain budget

Half an LSB is Vin(min) = 0.98 mV, and the comparator must turn it into a logic level. That
needs a total gain of VDDA/Vin(min), about 1100 at 1.08 V. We give the preamplifier a static
gain A1 = 7. That is enough to push the latch's offset (about 6 mV) and its kT/C noise (about 1
mV) below 1 mV and 0.15 mV at the input. More gain would cost bandwidth at a given current and
would push M4 closer to M3. The latch supplies the rest by regeneration. From A1 Vin(min) = 6.8
mV it needs a gain of 0.6 V / 6.8 mV = 88, which is 4.5 regeneration time constants. The buffer
only restores the edge.

The load ratio follows from A1. Without output conductance, A1 = (gm/Id)_n / (gm/Id)_p x (1 +
r)/(1 - r) = 1.5 x 7 = 10.5 at r = 0.75. The conductance of M1, M3 and M4 (Id/VA, 10 uS at 15 uA
a side) is about half of gm3 - gm4, so A1 = gm1/(gm3 - gm4 + gds) = 225/(85.7 - 64.3 + 10.2) =
7.1.

## Currents from RC at half an LSB

For a single-pole node that starts at rest, the time to reach half of its final swing is tp = RC
ln(2k/(2k - 1)), with k = Vin/Vin(min). The preamplifier does not start at rest. The bit before
has left it fully steered, and its differential output sits at Vsat = 0.7 V of the opposite
sign. Starting from -Vsat instead of 0, the same single pole gives tp = RC ln(2(k + s)/(2k - 1))
with s = Vsat/(A1 Vin(min)) = 102. At half an LSB (k = 1), tp = 5.3 RC. The DAC settles in the
same 19.2 ns half period, with a driver tau of at most 2 ns. Taking the two time constants as
one, (2 ns + RC) x 5.3 <= 19.2 ns, so RC <= 1.6 ns.

The output node PA carries about 50 fF: the latch input 10 fF, the gates of M3A and M4B 26 fF,
the drain junctions 7 fF, the Miller overlap of M1A 3.6 fF and an estimated 3 fF of wire.
Because R = A1/gm1, RC = A1 C/gm1, and RC = 1.6 ns needs gm1 = 7 x 50 fF / 1.6 ns = 219 uS. At
15 /V that is 14.6 uA a side, or a 29 uA tail. We take 30 uA (12 units), for a hand RC of 1.56
ns. The same tail keeps the comparator working at ss_cold with the inputs at 0.5 V, where the
tail runs near the edge of saturation and drops to about 23 uA.

The latch output node XA has C_X of about 9 fF. The cross-coupled inverters have about 300 uS of
gm at the switching point, so tau_L = 30 ps. Even with its 4.5 tau_L and 50 ps for the tail to
pull the pair's drains down, the latch uses a small share of the 6 ns target, so its devices
stay near minimum. Only the latch's input pair is sized otherwise, by offset and by R7 (below).
The buffer drives the SR latch and about 4 fF in all. A 0.5 um NMOS gives RC of about 6 ps, and
tp = RC ln 2 is a few picoseconds.

## Input pair, latch inputs and load

The pair's area comes from the offset target. sigma = sqrt(2) x 3.9 mV um / sqrt(W L) <= 2 mV
needs W L >= 7.6 um^2, so we take W = 8 um, L = 1 um. The long channel raises the output
resistance (the reference's Gain section). It also lowers Vth through the reverse short-channel
effect (0.17 V against 0.36 V at minimum length). That keeps the tail in saturation at a 0.5 V
input common mode at tt, and near its edge at ss_cold. The load is L = 0.5 um, short enough to
keep its gate capacitance on PA small and long enough that its output conductance does not eat
the gain. At W = 3 um it sets the output common mode to 0.66 V at tt and 0.49 V at ss_cold. That
keeps M1 saturated at a 0.75 V input common mode at ss_cold (VDS 0.18 V against VDSsat 0.12 V).

The latch inputs are NMOS at L = 1 um (review finding R7). At ss_cold their Vth is 0.35 V, which
leaves 0.15 V of overdrive at the preamplifier's 0.49 V output common mode. A minimum-length
NMOS (Vth 0.53 V there) would sit below threshold, and at the same gate voltage it carries 0.24
uA against 4.6 uA. Their 1 um^2 gives about 5.5 mV of offset, which is 0.8 mV at the input.

## Offset and noise

| source | sigma at its gate | referred to the input |
|---|---|---|
| input pair M1, Vth and current factor | 1.95 mV, 0.17 mV | 1.96 mV |
| diode loads M3 (1.5 um^2) | 2.54 mV | x gm3/gm1 = 0.97 mV |
| cross-coupled loads M4 (1.1 um^2) | 2.93 mV | x gm4/gm1 = 0.84 mV |
| latch, inputs and cross-coupled pair | about 6 mV | / A1 = 0.86 mV |
| total (root sum of squares) | | 2.5 mV |

The preamplifier's thermal noise referred to its input is 2 x 4kT gamma (gm1 + gm3 + gm4)/gm1^2
= (14 nV)^2/Hz with gamma = 0.8. Its noise bandwidth is 1/(4 RC) = 160 MHz, which gives 0.18 mV
rms. The latch is taken as the kT/C noise of its two regeneration nodes, sqrt(2kT/C_X) = 0.96 mV
at C_X = 9 fF, placed 1:1 at its input and divided by A1, which gives 0.14 mV. In total that is
0.22 mV, against the 0.45 mV target.

## Bias

The unit device is sg13_lv_nmos w=4u l=1u at 2.5 uA. It runs in weak inversion (0.6 uA per
square, VGS = 0.27 V at tt) so that the tail needs only about 0.1 V. The IREF diode is four
units and carries IREF in power-down too. The preamplifier's tail is twelve units, so it runs at
3 x IREF = 30 uA. Two units feed a PMOS diode (unit sg13_lv_pmos w=4u l=1u at 5 uA), and three
PMOS units mirror 15 uA nominal into the VCMT diode, an sg13_lv_nmos w=0.95u l=1u. Its VGS is
0.60 V at tt. Because its current comes from IREF, only the diode's own threshold and mobility
move it: 0.59 V to 0.65 V at the four corners, and 0.55 V at ff, 1.32 V, -40 C. In power-down
the transmission gate from the IREF diode opens. VBN is pulled to VSS and VBP to VDDA, the two
VDDA branches are cut by minimum-length switches, and VCMT is pulled to VSS.

VCMT is decoupled by 1 pF of cap_cmim. The two tops add 1 pF behind their reset switches. At the
start of a track, an input common mode 50 mV off VREF/2 hands VCMT about 50 fC. With about 120
uS of diode gm, the 2 pF recovers with tau = 17 ns, so 96 ns later only 0.08 mV is left. On
wake-up, VCMT charges 2 pF to 0.6 V at about 18 uA (67 ns) and then settles to 1 mV in about
four tau, which comes to about 130 ns. A larger decoupling capacitor would slow the wake-up and,
with the same gm, leave more of the disturbance at the end of the track. The VDDA current is 5 +
15 = 20 uA by hand. The simulation shows 25 uA at tt, because the NMOS mirror feeding the PMOS
diode sees 0.57 V of VDS against 0.27 V on the IREF diode, and in weak inversion that adds about
20 %.

The bias is a plain mirror of the bench's IREF, not a self-biased reference, and no block in
bansar closes a loop around an amplifier. So there is no start-up state to rule out and no loop
stability to show. The only start-up is the wake-up after PD, which bias_settle and wakeup
measure.

## Offset trim

A 7-bit offset-binary current DAC on PA and PB trims the comparator's offset in the foreground.
Bit k steers 2^k units to PA when TRIMk is 1 and to PB when it is 0, so every unit always
conducts and the output common mode does not move with the code. One more unit (XMUH) sits on PB
for good, so the difference is (2 code - 128) Iu and mid-code, 64, adds no offset: without it
mid-code is half a step (0.16 mV at tt) towards INP, and comp_delay's 0.1 mV case decides
wrongly. A higher code sinks more from PA, the drain of INP's device, so it acts as a more
positive INP - INN. The trim bench checks that with the decision too: at INP = INN, code 127
gives OUTP and code 0 gives OUTN, and with the steering switches swapped in a scratch copy it
stops with an error.

The step follows from the preamplifier's transconductance seen from one output. 100 nA drawn
from PA shifts the input-referred offset by 0.46 mV at tt (DC operating points, latch in reset,
tops at VCMT), so gm_eff = 217 uS, and 240, 183 and 200 uS at ss_cold, ss_hot and ff_hot. Moving
one unit from PB to PA is a step of 2 Iu / gm_eff, and 0.2 mV at tt needs Iu = 22 nA. The two
rows bound the step from both sides at every corner: a range of 12 mV over the 63 steps above
mid-code needs a step of at least 0.19 mV at the weakest corner, and the widest step must stay
under 0.5 mV at the strongest, so the step may move by at most 2.6 times over the corners.

Units mirrored straight from VBN cannot do that under 1 um2 of gate. DC operating points of the
kit's model on VBN, drains at 0.6 V, give these currents for w = 0.15 um:

| unit | tt | ss_cold | ss_hot | ff_hot | step spread over the corners |
|---|---|---|---|---|---|
| 0.15/1 | 129 nA | 38 nA | 68 nA | 260 nA | 8.2 |
| 0.15/4 | 62 nA | 33 nA | 38 nA | 95 nA | 3.4 |
| 0.15/6.6 (0.99 um2) | 44 nA | 26 nA | 28 nA | 62 nA | 2.8 |
| 0.5/2 (1 um2) | 225 nA | 179 nA | 194 nA | 266 nA | 1.8 |

The narrow units are weak at ss and strong at ff against the tail's wide units (the spread comes
from the process corner, ss_cold and ss_hot alike), and 44 nA is already twice the unit current
wanted. The wide units track but carry ten times too much. So the units do not set the current:
all units share one source node TS, and one device of the tail's geometry (XMTS, two 4 um
fingers at l = 1 um) carries their total from TS to VSS. The units (l = 1 um) are strong against
it, so TS settles at 60 to 120 mV and XMTS runs with little VDS; the total then follows XMTS,
which tracks the tail, and the units only divide it, in proportion to their width. Magic
extracts one device a finger, so bits 3 to 5 are fingers of 7.2 um (eight units' width: bit 3
one finger, bit 4 two, bit 5 four) and bits 2, 1 and 0 and the balance unit single fingers. In
weak inversion a narrow finger carries less a um than a wide one, and by a share that moves with
the corner: against the 7.2 um fingers a 0.9 um finger carries 0.26 to 0.62 of a unit and a 3.6
um one 2.2 to 2.9 units over the four corners. Bits 2, 1 and 0 and the balance unit are
therefore 5.0, 3.2, 1.9 and 1.9 um wide, chosen on the trim bench so that every widest step
stays under 0.5 mV. Bit 6 is seven 7.2 um fingers and a copy of each of those four narrow
fingers, so at mid-code PA and PB carry the same fingers whatever the narrow ones carry at a
corner; with eight 7.2 um fingers instead, mid-code sat at -0.09, +0.15, -0.12 and -0.30 mV at
tt, ss_cold, ss_hot and ff_hot (half of bit 6's weight less those of bits 0 to 5 and the balance
unit), more than comp_delay's 0.1 mV case allows. With two 3 um fingers in XMTS the step was
0.166 mV at ss_cold (range 9.6 mV); with two 4 um fingers (4.3 uA at tt) the trim bench gives,
on the schematic (`signoff sim signoff/bansar.toml trim --schematic`) and on the extracted core
(`signoff sim signoff/bansar.toml trim`), at commit 3b2c09c:

| corner | bit 0 (mV) | bit 3 / 8 (mV) | widest step (mV), schematic and extracted | range (mV), extracted | preamp gain |
|---|---|---|---|---|---|
| tt | 0.332 | 0.306 | 0.372, 0.372 | 19.43 | 6.59 |
| ss_cold | 0.199 | 0.248 | 0.363, 0.363 | 15.59 | 6.87 |
| ss_hot | 0.403 | 0.364 | 0.472, 0.473 | 23.28 | 5.62 |
| ff_hot | 0.474 | 0.361 | 0.485, 0.485 | 23.22 | 6.35 |

The widest step is code 63 to 64 at tt, ss_hot and ff_hot and code 31 to 32 at ss_cold; code 63
to 64 is now the balance unit's weight and what the switches' drops leave, so mid-code sits at
+0.02, +0.07, +0.035 and +0.006 mV at the four corners. The narrow fingers take most of the room
the two rows leave (0.015 mV of margin at ff_hot, where bit 0 alone is 0.474 mV). The bench
reads the trim from DC operating points, which do not see the latch. By the decision (the
comp_offset bench's bisection, nominal devices, tt) codes 63 and 64 decide at +0.215 and -0.293
mV on the extracted core, a step of 0.51 mV, and at +0.332 and -0.332 mV on the schematic, 0.66
mV, against 0.37 mV from DC operating points (0.43 and 0.78 mV against 0.33 mV with the earlier
layout). Mid-code decides about 0.3 mV off the DC balance on both, so a dynamic offset of that
size remains at tt (Design failures, section Offset trim).

The step at tt is 0.30 mV rather than 0.2 mV because ss_cold sets it: 0.2 mV at tt would leave
ss_cold a range of 9 to 10 mV. The trim's 4.3 uA passes through the loads as well and takes
about 9 % off the preamplifier's gain (7.29 to 6.65 at tt).

The steering switches are NMOS at minimum length with their gates at VDDA or VSS. At minimum
width bit 6's switch dropped 94 mV with 2.2 uA, so bit 6's units saw a lower drain voltage than the
other bits', and the units' drain-induced barrier lowering left bit 6 1.3 units light: mid-code was
0.40 mV towards INN at tt. The switches of bits 4, 5 and 6 are therefore 0.73 um a uA (0.4, 0.8
and 1.6 um): at 0.55 um a uA for bits 4 and 5 against 0.68 for bit 6 they were 1 % light, which
set the widest step at ss_cold to 0.67 mV. Bits 0 to 3 keep minimum width. At mid-code bit 6's
on switch and its pair's sources (1.6 um) sit on PA against bits 0 to 5's (1.8 um together) on
PB, and the drains load PA and PB alike at every code. An exact balance at one density (2.4, 1.2
and 0.6 um) added so much to the drain nodes that the preamplifier's residue after comp_delay's
0.5 V step grew from 1.4 to 2.1 mV. The complements come from minimum inverters on VDDA.

VBN carries 133 um2 more gate (the units' 124.8 um of width at l = 1 um and XMTS), in weak
inversion; bias_settle on the extracted core is 228.1 ns at ss_hot at commit 3b2c09c, against
215.0 ns before the trim (limit 300 ns). A 7.2 um finger's threshold sigma is 3.9 mV um /
sqrt(7.2 um2) = 1.45 mV, so bits 3 to 6 match better than the 0.9 um units did, and the narrow
fingers of bits 0 to 2 carry their own draws. Over 30 fixed-seed samples at tt on the extracted
core (`signoff sim signoff/bansar.toml comp_offset --corner tt --samples 30`) the comparator's
offset sigma at mid-code is 2.61 mV at commit 3b2c09c (limit 5 mV).

## Sizes

| device | W/L (um) | reason |
|---|---|---|
| M1A, M1B | 8/1 (2 fingers) | offset sigma 1.95 mV from A_VT; long for ro and a low Vth (tail headroom) |
| XMT1..12 | 12 x 4/1 | tail, 3 x IREF = 30 uA from RC <= 1.6 ns at half an LSB |
| XMSW | 4/0.13 | power-down cut; short because long devices leak more at ff_hot; 7 mV drop |
| M3A, M3B | 3/0.5 | diode load; output common mode 0.66 V at tt, 0.49 V at ss_cold |
| M4A, M4B | 2.25/0.5 | cross-coupled, r = 0.75, so A1 = 7 |
| XML0 | 2/0.13 | latch tail, clocked |
| XMLIA, XMLIB | 1/1 | latch inputs, 0.15 V overdrive at ss_cold (R7), 5.5 mV offset / A1 |
| XMLNA/B, XMLPA/B | 1/0.13 | cross-coupled inverters; tau_L = 30 ps is far inside the budget |
| XMRA..XMRD | 0.5/0.13 | reset of XA, XB and the pair's drains |
| buffer | 0.5/0.13 N, 1/0.13 P | drives the SR latch; few ps |
| XMUA, XMUB, XMVB, PD inverter | 0.15 to 0.3 wide, minimum length | power-down levels |
| XMTS | 8/1 (2 fingers) | trim source, the tail's geometry so the step tracks the tail |
| XMU6A..F | 7.2/1 fingers: 7, and 5.0, 3.2, 1.9, 1.9/1 | bit 6: bits 5 to 3's fingers and a copy of the narrow ones, so mid-code balances at every corner |
| XMU5, XMU4, XMU3 | 7.2/1 fingers: 4, 2, 1 | trim units of bits 5 to 3, eight units a finger: one extracted device a finger |
| XMU2, XMU1, XMU0, XMUH | 5.0, 3.2, 1.9, 1.9/1 | bits 2 to 0 and the balance unit on PB: wider than their share for the narrow-width effect |
| XMSA/XMSB k | 0.15/0.13, bits 4 to 6 0.4, 0.8, 1.6/0.13 | steering switches; bits 4 to 6 at one width a uA |
| XMIP, XMIN k | 0.3/0.13 P, 0.15/0.13 N | TRIM complements |
| bias unit | 4/1 NMOS at 2.5 uA, 4/1 PMOS at 5 uA | weak inversion for tail headroom |
| XMCM | 0.95/1 | VCMT = 0.60 V at tt |
| XCD | cap_cmim 26 x 26 um (1 pF) | VCMT decoupling |

## Hand against simulation at tt

Each simulated figure comes from one run, `signoff sim signoff/bansar.toml BENCH --corner tt` on
the schematics. Offset sigma is from `--samples 30` at tt. The buffer's gain is not simulated on
its own, only its delay.

The hand delay counts only small-signal regeneration at the switching point. The simulated tau_L
comes from the delay's growth between 1 mV and 0.1 mV, and at 80 ps it is larger, most likely
because regeneration starts while DA and DB are still falling, so the cross-coupled NMOS have
little gate drive and the PMOS turn on late. The noise density implied by the simulation is 18
nV/sqrt(Hz) against 14 by hand, so the kit's thermal noise factor is nearer 1.3 than the 0.8
taken here. Flicker noise adds little: the same deck integrated from 1 MHz instead of 1 kHz
gives a vn_pre_mv of 0.236 mV instead of 0.240 mV. The hand input capacitance takes half of Cgs
(the tail node follows half of the input) and the overlap times (1 + A1/2). It leaves out the
gate-bulk part, about 5 fF at the operating point, and the source-side overlap. The buffer's
simulated delay is measured from XA's mid-level, and XA falls slowly through it, so the input
edge rather than the output node's RC sets it.

| figure | hand | simulated | bench run |
|---|---|---|---|
| preamplifier gain A1 | 7.1 | 7.29 (pre_gain) | comp_noise, tt |
| preamplifier output RC | 1.56 ns | 1.47 ns (pre_rc_ns) | comp_noise, tt |
| latch regeneration time constant | 30 ps | 81 ps (tau_latch_ps) | comp_delay, tt |
| latch delay at 1 mV, CLKC to XA at VDDA/2 | 0.19 ns (50 ps + 4.5 tau_L) | 0.52 ns (t_latch_ns) | comp_delay, tt |
| buffer delay, XA to OUTP | a few ps | 78 ps (t_buffer_ns) | comp_delay, tt |
| preamplifier and comparator current | 30 uA | 31.7 uA mean VDDA (i_comp_ua) | comp_delay, tt |
| bias and VCMT current | 20 uA | 24.8 uA (i_bias_ua) | bias_settle, tt |
| delay at 1 mV, CLKC to OUTP or OUTN | 0.2 ns | 0.60 ns (delay_ns) | comp_delay, tt |
| offset sigma | 2.5 mV | 2.55 mV (sigma of offset_mv) | comp_offset, tt, 30 samples |
| input-referred noise | 0.22 mV | 0.275 mV (vn_mv) | comp_noise, tt |
| input capacitance, INP alone driven | 38 fF | 48.9 fF (c_in_ff) | comp_noise, tt |
| VCMT | 0.60 V | 0.600 V (vcmt_v) | bias_settle, tt |
| VCMT and VBN settled after PD release | 130 ns | 164 ns (t_settle_ns) | bias_settle, tt |
| VCMT left 96 ns after a 50 fC track start | 0.08 mV | 0.15 mV (vcmt_droop_mv) | bias_settle, tt |
