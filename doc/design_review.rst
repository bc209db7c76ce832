Design review
=============

The plan was read four times by reviewers who had no part in it. The first round (R1 to R10)
worked concrete cases through the plan before any circuit existed. The second (S1 to S3) read
the plan again against the specification once the first circuits were in. The third (P1 to
P5) read the work for the drawn core, the model and the logic flow against the project as it
stood when the whole converter first worked at every corner, and against the sign-off
command's documentation. The fourth (Q1 to Q5) read the plan's second phase (the capacitor
array drawn, CI's time and the foreground offset trim) against the signed-off design, the
sign-off command's rules and the kit's model and generator files. Each finding held for the
plan as written, and each was fixed in the plan before the work it concerns.

The last result of each test comes from the run named at the foot of the table. Figures are
the worst over the corners, and the corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 20 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Last result
   * - R1
     - With the input sampled on every bottom plate and the bridge node reset to VCMT, a 0.95 V
       input drove the bridge node near VCMT - 0.92 V. Its reset switch conducted and lost
       3 to 4 LSB at TOP.
     - High
     - The MSB segment plus one extra unit sample the input. The LSB bottoms sit at VSS and the
       bridge node is reset to VSS while tracking. The LSB bits clear at the track start while
       the bridge node floats, the MSB bits a cycle later, and the sampling switches turn on
       slowly so the top-plate reset holds TOP.
     - convert: node_excursion_mv, TOP and both bridge nodes over the whole run, at every
       corner, limit 100 mV
     - met, 27.2 mV (ff_hot)
   * - R2
     - An input pair big enough for 3 mV of offset loads an 80 fF DAC to alpha near 0.57, and a
       comparator at its noise limit then refers 1.4 mV to the input.
     - High
     - Unit 4 x 4 um (24.6 fF), Cs = 32 Cu = 0.79 pF a side.
     - alpha: alpha, cs_ff and ctop_ff with the real comparator as load, row dac_alpha >= 0.85
     - met, 0.890 (ss_hot)
   * - R3
     - Long devices leak more at ff_hot in this kit, so a long tail with its gate grounded
       passes 0.2 to 3 uA against the 1 uA row.
     - High
     - Every static branch is cut by a minimum-length switch, PMOS gates go to VDDA, and the
       level shifters drive no PMOS from the other supply.
     - power_down at ff_hot, each block's share beside the total
     - met, 0.206 uA (ff_hot): level shifters 0.119, DAC 0.061, comparator 0.021, bias 0.005
   * - R4
     - The noise budget's shares were summed without 1/alpha, so it did not reach its own
       total.
     - Medium
     - alpha in every term, and Cs >= 0.45 pF.
     - the model's bench prints the budget from measured pieces beside its SNDR
     - met: at ss_hot, the worst corner, quantisation 0.564, comparator 0.347, kT/C 0.115,
       tracking 0.090 and DAC 0.003 mV rms, 0.678 mV in all; the budget predicts 59.37 dB and
       the model gives 59.45 dB
   * - R5
     - With 2.5 fF units the bridge's matching alone gave 0.25 LSB at the segment boundary.
     - Medium
     - Cb from (32 Cu + C_BR) / 31 with the bridge node's load stated, Cb above 10 um^2, and
       mm_ok=1 on every unit.
     - dac_weights: dnl_max at every corner and in 30 fixed-seed mismatch samples at tt; the
       SNDR over the same samples is owed by the model's bench
     - met: largest DNL 0.044 LSB (ff_hot), 0.490 LSB over the 30 samples, segment-boundary
       sigma 0.066 LSB; the model's SNDR at least 59.1 dB over the 30 samples
   * - R6
     - At ss_cold short switches are off at mid-rail, and the mid-scale tau dip gives a third
       harmonic near -50 dBc.
     - High
     - Sampling tg of a 0.5 um NMOS and a 0.3 um PMOS scaled per plate, and a reset tg of 1 um
       devices with a switched well.
     - sampling: tau at nine levels, its spread and the tracking error, at every corner; the
       planted fault short_sampling_switch must fail tracking_error
     - met, tau 0.267 ns, spread 0.241 ns, 0.116 LSB (ss_cold); the fault is caught
   * - R7
     - A latch with short NMOS inputs is off at the preamplifier's output level at ss_cold and
       takes over 30 ns.
     - High
     - Latch inputs 1 um long, 0.15 V of overdrive at ss_cold.
     - comp_delay at ss_cold, driven by the real preamplifier
     - met, 2.56 ns on the extracted core (ss_cold)
   * - R8
     - Bit 0, DOUT and DRDY changed on one edge, and the code at 0 V was 511, not 512.
     - Medium
     - DOUT takes bit 0's decision at the fall of cycle 12 and DRDY rises half a cycle later.
       The ideal code is floor(512 Vdiff/VREF + 511.5).
     - rtl (DOUT stable at DRDY's rise); convert (codes read at DRDY's rise, 0 V converted)
     - met, no failures; code error 0 LSB at every corner
   * - R9
     - A short PD pulse could ground the bias behind the synchroniser, a stopped clock kept the
       control out of power-down, and the first track after PD lifted TOP by 0.43 V.
     - High
     - PD asserts PDI at once and releases it two rises later, outputs are defined from time
       zero, and the control tracks for NWAIT = 8 cycles.
     - rtl (short pulse, stopped clock, PD mid-conversion); power_down (clock running and
       stopped); wakeup (PD released 0.5 ns after a CLK rise)
     - met, 0.807 us at every corner
   * - R10
     - A wide reset device floating TOP at ff_hot leaks 0.4 to 2 mV a cycle.
     - Medium
     - Reset switch sized for R6, its PMOS well switched to VDDA during the conversion.
     - top_hold: top_droop_lsb at every corner
     - met, 0.138 LSB (ff_hot)
   * - S1
     - The latch resets on the CLK fall on which the control reads COMP, so with any clock-tree
       delay COMP is back at its reset level when read. The zero-delay RTL in d_cosim hides it.
     - High
     - A NOR set-reset latch after the comparator holds the decision. The logic flow must still
       give COMP a minimum input delay.
     - decision_hold: COMP after the level shifter holds each of twelve 2 mV decisions through
       the CLKC fall, at every corner (with COMP taken from OUTP, 6 errors)
     - met, 0 errors; the flow takes COMP at 0.86 to 3.47 ns after CLKC (decision_hold's
       comp_path figures), with 13.6 ns of setup and 20.5 ns of hold slack
   * - S2
     - An input 0.5 LSB below the 768 transition leaves about 2 mV after the MSB trials, and a
       preamplifier still recovering from a 0.45 V residue keeps bit 8 wrongly.
     - High
     - comp_delay steps from a 0.5 V residue of the opposite sign through the DAC's source
       impedance. DAC settling to 0.25 LSB takes at most 8.6 ns (ss_cold) of the half cycle.
     - convert: transition_error_lsb on inputs half an LSB either side of 256 and 768, at every
       corner
     - met, 0 LSB at every corner
   * - S3
     - VDD may sit below VDDA, and inverters on VDDA driven by the logic's PDI and TRST would
       leave their PMOS 0.24 V short of off at ff_hot.
     - High
     - Every control phase reaches VDDA through a level shifter.
     - power_down: a third window with VDD at 1.08 V under VDDA at 1.32 V; the range crossings
       run both orders
     - met, 0.206 uA (ff_hot); the crossings give 0.169 uA with VDDA at 1.08 V under VDD at
       1.32 V
   * - P1
     - The model's bench converts at least 12 DC inputs on transistors, about 51 core-minutes,
       and a fault aimed at its sndr row reruns it at every corner.
     - Medium
     - The model's circuit fault aims at a short bench of the project's own at tt, and each
       bench's core-minutes are reported against the 30-minute aim.
     - CI's minutes and each bench's core-minutes in the closing note of each landing
     - reported: the DAC's fault reruns model_dac at tt alone; CI's minutes in the README
   * - P2
     - A circuit fault in the comparator's schematic stops reaching simulation once the core is
       drawn, because the extracted netlist replaces it.
     - Medium
     - The first circuit fault is in a block that stays schematic.
     - the fault short_sampling_switch in spice/tg.sp, which fails tracking_error
     - caught: tracking_error fails at ss_cold
   * - P3
     - A pair finger swapped out of the centroid fails no check, since nets and sizes are
       unchanged and the mismatch model has no gradient.
     - Low
     - The layout fault is an open or a spacing error that lvs or drc sees.
     - the layout fault in the comparator's own configuration
     - caught: lvs fails on the floating gate
   * - P4
     - The bridge capacitor at one unit fails no 54 dB row (55.0 dB in a behavioural SAR).
     - Low
     - That example is dropped. One MSB unit left out remains for the model's fault.
     - the model's fault
     - caught: with one MSB unit left out, sndr_dac falls to 33.3 dB
   * - P5
     - The logic's bench has no corner and no measured parameter set it may use.
     - Medium
     - The logic's bench runs the model with its ideal set and says so.
     - the logic's bench around the model
     - met: 0 failures, the bench prints that the ideal set is in force
   * - Q1
     - Monotonic trim units hung on VBN need about 12.6 pF there, which IREF charges in about
       340 ns: bias settling near 0.5 us and wake-up near 1.04 us against 1 us.
     - High
     - Small trim units (under 1 um2 each); the widest step is bounded instead of
       monotonicity; bias_settle and wakeup rerun with the trim in place.
     - bias_settle and wakeup with the trim's units on VBN (their total carried by one device of
       the tail's geometry, 115 um2 of unit gate); the trim bench's widest step at every corner
     - met: bias_settle 228.1 ns (ss_hot, 215.0 before the trim), wakeup 0.807 us (ss_cold),
       widest step 0.485 mV (ff_hot) against 0.5 mV
   * - Q2
     - The calibration sees only the comparator's offset; the DAC's mid-scale DNL and the reset
       switches' injection add about 0.3 mV sigma, so a 0.5 mV converter-offset row fails in two
       or three of 30 samples.
     - Medium
     - The row holds the comparator's residual after calibration and prints the DAC's term
       apart; the calibrated converter converts the centres of codes 511 and 512 right.
     - model_mismatch: the comparator's residual after the model's calibration in 30 samples,
       with half the DAC's mid-scale DNL printed beside it (dac_mid_term); calibrate: the whole
       converter on transistors in two samples, untrimmed, calibrated, then woken with CAL low
     - met: residual at most 0.449 mV in 30 samples (sample 22), the DAC's term 0.30 mV sigma;
       on transistors both samples convert 511 and 512 wrong untrimmed and right after the
       calibration (trim codes 45 and 68), and keep the trim through a CAL-low wake
   * - Q3
     - A power-down in mid-calibration leaves a half-searched trim that later wakes keep.
     - Medium
     - The search runs in a working register that drives TRIM only while calibrating and is
       copied to the kept register after the last trial; bench cases for PD, RSTN and a stopped
       clock mid-search.
     - the logic's RTL bench: PD in the middle of each of the seven trials and 1 ns either side
       of the last decision, RSTN in the fourth trial and in power-down, the clock stopped high
       and low mid-search, each followed by a wake-up with CAL low; the planted fault
       cal_wrong_sign
     - met: the kept trim stays 79 after PD in every trial and before the last decision, takes
       the new 36 only after it, is 64 after RSTN, and a stopped clock gives the same code in
       136 rises; rtl_failures 0, and 9225 with the fault applied
   * - Q4
     - The planted DAC fault and the sign-off setup break when the capacitors move to the drawn
       array: the missing-unit patch no longer applies, and the model's decks lose cdac.sp.
     - Medium
     - The missing unit is a patch to the array's layout script; a second circuit fault that
       moves a model figure is the bridge reset on the wrong phase in the DAC's drive; cell
       lists name cdac_array and cdac_drive; the model's decks keep cdac.sp.
     - the faults msb_unit_missing (layout) and bridge_reset_phase (schematic), both aimed at
       sndr_dac; the model benches' decks
     - caught: sndr_dac falls to 33.3 dB with one MSB unit left out and to 30.8 dB with the
       bridge reset on the wrong phase, against 54 dB
   * - Q5
     - Facing TopMetal1 of TOP and BR where the segments meet adds 2 to 3 fF in parallel with
       Cb, making the LSB segment 8 to 12 % heavy.
     - High
     - A dummy row or TopMetal1 VSS shield between the segments; Cb set from the LSB weight
       measured on the extracted array.
     - the array's weight bench on its extracted netlist (the array's own sign-off) and
       dac_weights on the extracted arrays
     - met: an LSB unit weighs 1/32 of an MSB unit within 0.081 % (ff_hot); dnl_max 0.080 LSB
       (ff_hot) on the extracted arrays

Results: `signoff run signoff/bansar.toml` and `signoff run signoff/comparator.toml` at commit
3ec26e7, with the comparator extracted and the other blocks as schematics with estimated wire
loads, for R1 to P5. The crossings figure comes from the range crossings run (Range crossings).
Q4 and Q5 come from the three sign-offs at commit bca1f88 (signoff/bansar.toml,
signoff/comparator.toml and signoff/cdac_array.toml, in CI on a clean clone), with the
comparator and both capacitor arrays extracted. Q1 to Q3 concern the foreground offset trim.
Q3 comes from the logic's RTL bench at commit 146f73e, with the calibration in the control
and the trim's circuit not yet drawn. Q1 and Q2 come from the CI run at 0e0a603 (signoff/bansar.toml on a clean clone), with the comparator's trim
drawn and extracted.
