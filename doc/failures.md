# Design failures

Each entry says what failed, why, and what fixed it.

## Comparator and bias

- **The bias drew 30.9 uA at tt, over its 30 uA budget, and VCMT sat at 0.643 V.** The
  weak-inversion NMOS mirror that feeds the PMOS diode sees 0.57 V of VDS against 0.27 V on the
  IREF diode, and drain-induced barrier lowering added about 20 %, which the 4x PMOS mirror
  multiplied. Fix: the VCMT mirror went from 4 to 3 PMOS units, the VCMT diode from 1 um to
  0.95 um wide, and the decoupling from 2 pF to 1 pF, which also speeds the wake-up (24.8 uA,
  0.600 V at tt, bias_settle).

## DAC and sampling switch

- **A sampling switch sized for tau alone missed the spread.** At ss_cold the transmission
  gate's resistance at 0.6 V is about nine times that at 0 V, and no width ratio flattens it.
  Fix: the width is set by the 0.3 ns spread, which leaves a peak tau of about 0.27 ns.
- **The top-plate reset lacked overdrive at ss_cold.** With its PMOS well on VDDA, the better
  device had about 0.11 V of overdrive at VCMT, short of 150 mV. With the well on VCMT the
  overdrive was 0.18 V, but at ff_hot the PMOS drain junction conducted with TOP 0.45 V above
  VCMT and TOP drooped 1.25 LSB over a conversion. Fix: the reset PMOS has a well of its own,
  switched by TRST to VCMT while resetting and to VDDA while converting (184 mV, 0.15 LSB).
- **A one-sided bench showed a 1.8 LSB reset residual at ss_cold.** One side's charge dump
  pulled VCMT down to 0.26 V, and it took about 90 ns to recover. In the converter the two sides
  dump opposite charges, so the sampling bench runs both sides into one comparator and the
  residual is zero.
- **The DAC drew 66 nA a side from VDDA in power-down at ff_hot.** A delay chain of long NMOS
  devices leaked about 19 nA/um, and wide minimum-length PMOS devices added to it. Fix: short,
  narrow NMOS devices, and PMOS devices of 0.3 um or longer where they are off in power-down
  (28 nA).

## Conversion control and co-simulation

- **A 35-bit output port hung ngspice.** The Icarus shim of d_cosim carries at most 32 bits a
  Verilog port. The d_cosim top (tests/rtl/sar_ctrl_cosim.sv) now splits the outputs into two
  ports (24 and 11 bits) while ngspice sees one output vector.
- **A second output bracket on the d_cosim line was read as its inout port**, and ngspice
  warned of mismatched output counts. All outputs now sit in one bracket.
- **PDI and TRST were low at the operating point.** d_cosim starts every output at 0, which is
  not the power-down state. Both now leave the logic inverted and are bridged as VDD minus the
  bridge's ramp, so time zero is the power-down state.
- **A dac_bridge with out_low above out_high steps with no ramp.** That is why the inverted
  phases use a normal bridge hung below VDD instead.
- **PD set by a variable initialiser made no edge in Icarus**, so with the clock stopped the
  flops stayed unknown. The RTL bench drives PD from time zero (unknown to 1 is an edge), and
  the d_cosim top holds PD low until the end of time zero's events for the same reason.

- **The flow stopped at its constraints once RSTN was added.** PDI became PD OR NOT RSTN OR the
  synchroniser, and synthesis mapped CLKC's gate to an AND3 of CLK, converting and NOT PDI in
  place of the NOR3 that the constraints required by name. Fix: the constraints trace each of
  the gate's inputs back over buffers and inverters to CLK and to the converting register, accept
  a NOR3 or an AND3, and take the gating check's edges from the inversions met.
- **The control's power tripled with the calibration, to 376 uW at the default activity.** The
  flops went from 45 to 74, and the stock clock tree, left to choose, was built of buf_16, which
  took 141 uW of the 302 uW that a VCD of the netlist gave. Fix: the clock tree from buf_2 and
  buf_4 (230 uW with the same VCD, 69 uW in the tree), and the calibration's 28 registers on a
  fall clock gated by a latched enable, which runs only in the calibration (173 uW).
- **A VCD of the RTL annotated only the ports.** OpenSTA matches a VCD's names to the netlist's
  pins, and the RTL's register names are none of them, so 1957 of 2004 pins took propagated
  activity. Fix: the power bench runs on the flow's netlist with the kit's cell models, and every
  pin is annotated.

## Whole converter

- **The DAC tops fell 0.18 V below VSS when tracking started** (convert at tt, first run;
  node_excursion_mv = 178 against the 100 mV row). The control cleared DP and DN on the same
  CLK fall on which SMP and TRST rose. The D change reached the plate drivers before SMP had
  tri-stated them, so the MSB plates were pulled to VSS for a nanosecond and the tops followed
  them down by alpha times the code's level, before the reset switch caught up. The codes were
  still right, but every TOP junction was forward biased at each track start. A first fix held
  every bit one more cycle; then the tops stayed within 75 mV of the rails, but the bridge
  nodes fell 0.8 V below VSS when the LSB plates dropped while their reset switch held the
  node, since a 0.3 um switch cannot follow a 0.3 ns plate edge. Fix: the LSB bits clear at the
  fall of cycle 12, while the bridge node still floats at the level they raised it to, and the
  MSB bits a cycle later, after SMP has tri-stated their drivers; the sampling switches take
  the MSB plates from a level whose weighted sum already matches the input.
- **TOP went 147 mV past VDDA at ss_hot** (convert, first run at every corner; 51 mV at tt,
  94 mV at ss_cold, 30 mV at ff_hot). At each track start the sampling tgs switched on within a
  nanosecond, so the MSB plates stepped from the last code's levels to the next input, a near
  full swing between the two ends of the range. The top-plate reset needs a few ns, so TOPN rose
  by alpha times the step to 1.23 V, where the reset PMOS's drain junction to its well (then on
  VCMT) clamped it. Fix: the inverters that drive the tg gates turn them on through a weak 0.5 um
  long device and off through the strong one, so the plates move slowly enough for the reset to
  hold TOP (16.5 mV past the rails at ss_hot, 29.5 mV at ff_hot, codes unchanged).

- **A conversion erred by 1 LSB at ff_hot while the next input went 20 % past full scale**
  (make overrange at ff_hot: input 16, ideal code 896, gave 897 while input 17 took INP to
  -0.1 V at its source). With its gate on VSS, the NMOS of an off sampling switch whose input
  side is below VSS has a positive gate-source voltage, and with a plate on VREF 1.1 V across
  it; on fast devices at 85 C it passes microamperes from the held plate to the pin, which only
  the plate's driver holds (about 600 ohm for B9's PMOS). A held sample with every sampled plate
  on VREF moves by 1.2 LSB at 20 % past full scale and 0.24 LSB at 10 % at ff_hot, 0.12 LSB at
  ss_hot, 0.06 LSB at tt and nothing at ss_cold (hold_leak); the side past VREF moves its top by
  at most 0.05 mV. A scratch deck of the same kind (B9 alone on VREF, ff_hot) moved TOPP by
  1.46 mV, and by 0.005 mV with the switches' NMOS gates held 0.3 V below VSS, which confirms
  the path. Not mended: the macro has no
  level below VSS to hold those gates off, and drivers strong enough to hold the plates (about
  five times wider) would move every converter figure. The datasheet states the limit (Inputs
  past full scale): codes past full scale clamp, the conversion after is not affected, and a
  side below VSS during a conversion can move that conversion's code.

## Comparator layout

- **The first routed core decided the 0.1 mV cases of comp_delay wrongly.** The XA track ran
  beside CLKC and took 0.98 fF from it against 0.16 fF for XB, so every clock edge kicked XA
  and left an offset of its own. Fix: XA and XB run either side of CLKC (1.00 fF each), the
  latch tail LCS moves to Metal2 under the row, and the static loads on PA and PB are balanced.
  A scratch copy of the bench at 0.03 mV then decided right at all four corners.
- **The kit's device generators drew vias that break the rules on narrow devices.** On devices
  0.3 um wide and narrower their vias broke Metal1 and Via1 spacing, gate vias left Metal2 under
  its minimum area, and the joined gate bars of multi-finger devices broke Metal2 spacing. The
  layout script draws those vias itself.
- **Tap contacts clashed where tap strips cross** (Cnt.b). The side strips' contact rows stop
  short of the crossings.
- **Dummies that shared the pair's drain diffusion were not dropped by LVS** and became
  separate VSS devices. Each dummy is now a device of its own with gate, source and drain on VSS.

## Offset trim

- **Trim units mirrored straight from VBN could not meet the trim's range and widest step at
  every corner.** Units under 1 um2 narrow enough for a 20 to 40 nA unit are weak at ss and
  strong at ff against the tail's wide units, so the step moved by 2.8 to 8 times over the
  corners against the 2.6 that a 12 mV range and a 0.5 mV widest step allow together. Fix: the
  units share one source node, and one device of the tail's geometry carries their total (Comparator
  and bias: hand design, section Offset trim); the step now moves by 1.5 times.
- **Mid-code was half a step towards INP**, since offset-binary steering puts 64 units on PA
  against 63 on PB, and comp_delay's 0.1 mV case decided wrongly. Fix: one more unit on PB.
- **Bit 6 was 1.3 units light at minimum-width switches** (mid-code 0.40 mV towards INN at tt):
  its switch dropped 94 mV with 2.2 uA, so its units saw a lower drain voltage than the other
  bits' and drain-induced barrier lowering did the rest. Fix: the switches of bits 4 to 6 are as
  wide as their current.
- **Each bit's drain node hung on PA or PB by a long trunk.** With the units spread over 17 rows
  for common centroid, each bit's drain node TDk ran on a Metal4 trunk from its switches to its
  lowest row, so at mid-code PB took 60 fF of wiring (bits 0 to 5) against 24 fF on PA (bit 6),
  and the extracted core had 205 devices, one a 0.9 um finger. Fix: each bit's units form one
  block right under its own switch pair, whose sources face each other across the axis and join
  on Metal1, so TDk is the pair's sources, a short drop and the block's Metal2 track (1.1 to
  6.6 fF of wiring for bits 0 to 6); PA and PB are two equal Metal4 trunks past the blocks; units
  from bit 3 up are 7.2 um fingers, so the extracted core has 92 devices (Comparator layout,
  section Offset trim).
- **Narrow single fingers were light.** In weak inversion a 0.9 um finger carried 0.26 to 0.62
  of its share against 7.2 um fingers, a 3.6 um one 0.56 to 0.73, so bits 0 to 2 failed the trim
  bench's weight check at three corners. Fix: bits 2, 1 and 0 and the balance unit are 5.0, 3.2,
  1.9 and 1.9 um wide, and bits 4 and 5's switches are as wide a uA as bit 6's (at 0.55 um a uA
  they were 1 % light against bit 6, which set the widest step at ss_cold to 0.67 mV).
- **Mid-code was not balanced in DC at every corner** with bit 6 as eight 7.2 um fingers: the
  narrow fingers' share moves with the corner, so mid-code sat at -0.09, +0.15, -0.12 and
  -0.30 mV at tt, ss_cold, ss_hot and ff_hot (half of bit 6's weight less those of bits 0 to 5
  and the balance unit, from the trim bench). Eight 7.2 um fingers in series for one unit carry
  0.6 to 0.7 of it, so series stacks do not replace the narrow fingers. Fix: bit 6 is seven
  7.2 um fingers and a copy of each narrow finger of bits 2 to 0 and the balance unit, so PA and
  PB carry the same fingers at mid-code; it now sits at +0.02, +0.07, +0.035 and +0.006 mV
  (commit 3b2c09c).
- **Open: comp_delay's 0.1 mV cases still decide wrongly with the trim at mid-code**, on the
  extracted core at every corner and on the schematic at tt and ff_hot (it passes at ss_cold and
  ss_hot; commit 3b2c09c). Three layouts were tried (the units spread in common centroid with
  drain trunks, one block a bit, bit 6 with copies of the narrow fingers). The bench now counts
  the two 0.1 mV cases as a row of their own, comp_small_overdrive (at most 0 wrong decisions),
  which stays on the list of open items, and still requires every 1, 10 and 100 mV case, so
  the comparator's delay row (at 1 mV) is judged; the model's delay table starts at 1 mV. Two
  causes, which scratch runs at tt separate:
  - *The drain nodes slow the preamplifier.* The 0.5 V residue before each case puts 720 mV on
    PA - PB, and 19 ns later 1.9 mV of it is left (0.3 mV at the input), against none with the
    trim's devices and their nodes taken out of a scratch copy of the extracted netlist (PA's and
    PB's wiring kept): the differential time constant rises from 1.8 to 2.9 ns (comp_noise's
    pre_rc_ns is 3.23 ns at tt). Each bit's drain node is its units' drains and gate overlap,
    and it rides on PA or PB through a switch in its linear region; bit 6's alone is 62.4 um of
    unit width on PA. At an earlier step of this layout, dropping the drain nodes' wiring in a
    scratch copy cut the residue by a third and zero drain junctions by a tenth; 8 fF more on
    both outputs raised it by 60 %, and switches wide enough for a balance of switch junctions
    at one density (2.4, 1.2 and 0.6 um for bits 6, 5 and 4) from 1.4 to 2.1 mV.
  - *The latch's kickback still sees the trim.* By the decision (comp_offset's bisection,
    nominal devices, tt) mid-code sits at -0.29 mV on the extracted core and -0.33 mV on the
    schematic, against +0.02 mV from DC. Codes 63 and 64 decide at +0.215 and -0.293 mV
    extracted (a step of 0.51 mV) and at +0.332 and -0.332 mV on the schematic (0.66 mV),
    against 0.37 mV from DC operating points.

  Fix owed: drain nodes that do not load PA and PB (the units behind a cascode held at a bias
  below VDDA, so PA and PB see only its drains; switches of minimum width and long length as
  cascodes made the residue 12 mV in a scratch copy, since a drain node that leaves saturation
  recovers only by the units' current), or a preamplifier that settles faster; then the
  remaining dynamic offset at mid-code, found by the decision at codes 63 and 64.

- **The widest trim step passed 0.5 mV once the trim bench's null was refined** (CI run at
  0e0a603). A mismatch sample's offset added to the range's ends took the preamplifier out of
  its linear range, so the one-step null failed its tenth check and three samples of
  model_mismatch gave no value; the null is now refined until it settles. The same refinement
  reads the nominal weights more exactly, and the widest step becomes 0.551 mV at ss_hot and
  0.532 mV at ff_hot (0.485 mV before), against the 0.5 mV row: bit 0's narrow finger carries
  0.47 mV at ff_hot against 0.33 mV at tt. Open, in the list of open items; the calibration's
  residual over 30 samples at tt stays at most 0.449 mV.

- **The bridge-reset fault stopped being caught** with the trimmed comparator (CI run at
  202757c). The fault grounds the LSB segment through the conversion, so its five weights are
  dead; they used to come out just above zero, and sndr_dac fell to 30.8 dB, but now come out a
  few tens of nV below it, which the weight measurement refuses as garbled input (by its own
  tests, a zero or negative weight is refused), so sndr_dac gives no value and the fault check
  counts an error, not a catch. Open: it stands in the list of open items until the fault moves
  with the drive's drawing, or the measurement reports a dead bit as a figure.

## Capacitor array layout

- **The first drawn array left the mid-scale code 0.21 LSB narrow** (`dac_weights` at tt on the
  extracted arrays, against 0.044 LSB on the schematic with estimated wires; 0.27 LSB in
  `cdac_array_dnl`). A bottom plate couples about 0.69 fF to TOP besides its MIM, which adds to
  its bit's weight, and not the same a unit: each side that faces a dummy takes 0.033 fF off,
  and each bit's wire adds about 0.035 fF a column whatever the units it serves there. B9, with
  16 units on 8 wires and 12 of the 22 dummy-facing sides, coupled 0.685 fF a unit against
  0.693 fF for B8 to B5; B4's unit beside Cb coupling 0.036 fF to TOP took another 0.045 LSB.
  Fix: the common-centroid pattern gives B9 10 dummy-facing sides and the single units one each,
  and the LSB segment has its termination, not a B4 unit, beside Cb, with Cb re-trimmed to
  4.16 um (largest DNL 0.053 LSB, mid-scale 0.015 LSB at tt in `dac_weights`; DAC and sampling
  switches, section The drawn array).

## DAC weights

- **Bit weights read from single-bit steps were up to 5 % off** (dac_weights, first cut, tt:
  w9 = 515.6 LSB against w5 = 30.6 LSB, a DNL of 7.25 LSB). Stepping one bit alone moves the
  tops up to 0.45 V apart, where the preamplifier saturates and its Miller input capacitance
  is not the one it has with the tops balanced. With the comparator powered down the same
  steps were close to binary (DNL 0.16 LSB). Fix: each weight is read as its major-carry step
  from a sampled input that balances the tops at that code, where every real decision is made.
  The model must take its weights the same way.
- **One of 30 mismatch samples had a double-wide code in the first draw** (dac_weights at tt
  with the schematic comparator, sample 22: DNL 1.026 LSB at code 511, against the project's
  row of 1 LSB). The cause is the capacitors' matching at the kit's 1 % over the square root of
  the area, 0.25 % for the 16 um^2 unit, which gives a mid-scale DNL sigma of 0.32 LSB by hand
  and 0.40 LSB over those 30 samples. A 30-sample set that holds every sample under 1 LSB then
  fails about 6 % of the time. With the extracted comparator in the netlist the fixed seeds
  draw other values (the comparator's devices draw mismatch from the same stream), and the
  largest DNL over the 30 samples is 0.490 LSB, so the row is met. Nothing was changed in the
  design for that. The risk stays: a 5 x 5 um unit would lower the sigma by a fifth, at the
  cost of Cs, alpha, the sampling switches' widths and every converter figure.

## Real-number model

- **The model converted an input held from time zero as 0 V** (tests/rtl/tb_reset.sv, first
  run: 26 code errors, code 511 where 670 was expected). The model picked up its inputs
  only on a value change, and a real port declared with its value has none. Fix: at the
  sampling instant a side that has never changed is read from its port. The case stays in the
  reset test.
- **Cs read from the input's charge was 1.41 pF against 0.79 pF** (model bench, first cut, tt).
  The charge that the input pin gives over a ramp also fills the sampling switches' channels,
  whose charge moves with the input level, and their junctions. kT/C is set by the plates that
  the top plate holds, so Cs is now read as the charge the top plate takes from the input ramp
  through an ammeter (benches/model/cs.sp): 788.5 fF at tt, as the alpha bench gives.
- **On a sine the model's codes missed the transistors' by up to 4 LSB** (make sine-transistor,
  first run at tt: 29 of 32 codes apart, transistors 60.5 dB against the model's 56.9 dB). The
  transistors sampled the input about 1.6 ns before TRST fell. While tracking, the top-plate
  reset holds TOP against the current of the sampled plates, so TOP is ahead of VCMT by R Cs
  times the slope when it is released, and the sample lags by about R C_top. The model knew only
  the bottom plates' 0.03 to 0.1 ns. Fix: the model takes that lag from TOPP's shift on the
  sampling deck's ramp (top_lag_ns, 1.59 ns at tt). With it the same 32 codes differ by at
  most 1 LSB. The lag is a fixed delay, so the converter's SNDR does not suffer from it.
- **At ss_hot the model without its noise differed from the transistors in about half the
  codes of a short sine** (make sine-transistor at ss_hot, each by 1 LSB, against about a fifth
  at tt). The term was the sampling lag. top_lag came from the top plate's shift while
  tracking, which leaves out the time the level
  shifter and the top-plate reset take to open after TRST crosses at the logic's level, and that
  time grows at the slow corners. Fix: benches/model/release.sp takes three samples as a
  conversion does (TRST through the converter's level shifter, SMP half a clock later, the
  plates driven to a code) and reads the sample's whole lag behind TRST from the tops, on a
  ramp against two held inputs: 1.490 ns at tt and 3.514 ns at ss_hot. A first version that
  read the tops while they followed one plate with SMP still high gave 0.14 and 0.06 ns less,
  and left 10 and 6 of 32 codes apart. With it 5 of 32 codes differed at tt and 2 of 32 at
  ss_hot, each by 1 LSB; with the arrays drawn and extracted, 7 and 1 (Real-number model,
  section Sine on transistors).
- **The ideal set gave 60.7 dB where 61.0 dB was expected** (model bench, after the sine's phase
  was tied to the sampling instants). With a sample exactly on the zero crossing the samples
  come in exact opposite pairs and the quantisation error does not spread evenly. Fix: the
  SNDR sine's zero crossing sits 100 ns before a sampling instant (61.1 dB with the ideal set).
- **The model bench's transistor deck ran no conversion in a checkout whose path has capitals.**
  ngspice lowercases the arguments of d_cosim, so the control's image, named by its absolute
  path, was not found ("Unable to open input file"), DRDY never rose and convert_dc failed.
  Signoff's own benches were not affected, since signoff copies the image into the run folder.
  Fix: the model bench names the image relative to the project's root, where its ngspice runs.

## Sign-off time

- **A 1 ns time step in dac_weights moved its figures** (tt, against the 0.5 ns that the deck
  sets). It took 28 % fewer time points but only 14 % less time, and every weight was the same
  to six digits, but dnl_max_lsb went from 0.0532492 to 0.0532503 LSB and top_767_mv, which the
  model takes its gain from, from -0.815807 to -0.815611 mV. At least 4,615 of the deck's 7,267
  time points come from its step limit over 2.3 us, so any longer step moves the levels it
  reads. Not kept: the step stays 0.5 ns.
- **convert at SPICE's own truncation-error tolerance of 7 moved node_excursion** (against the 3
  that the deck sets; every corner on the extracted core, 5122024). Every one of the 20 codes
  was the same at every corner, with 21 % fewer time points and 13 to 22 % less time, but the
  excursion's peak, read from the time points, went from 20.2415 to 20.1833 mV at tt, 17.266 to
  17.2666 mV at ss_cold, 17.2385 to 17.1793 mV at ss_hot and 37.1063 to 37.7319 mV at ff_hot.
  Not kept at first. It was taken later, when the offset trim's devices and shifters made every
  converter bench slower and CI needed the time: the codes decide convert's rows, and the
  excursion's peak is read from the time points, so a move of 0.63 mV against its 100 mV limit
  is the time step's, not the circuit's.
- **wakeup and power at 7 as well.** Earlier runs found that 7 moved the wake-up time by up to
  16 ps and 3 moved the mean active power by 0.02 %, and neither was kept then. Both were taken
  with convert's, for the same reason: CI's time with the trim in every converter bench.
