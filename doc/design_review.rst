Design review: second reading of the plan
=========================================

Three cases came from a second reading of the plan and the specification. Each held for the
plan as written. The fixes are in the design, and each case is kept as a row of the project's
own sign-off configuration (signoff/bansar.toml). The first review's findings R1 to R10 and
the results of their tests are in docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The comparator's latch resets on the CLK fall on which the control reads COMP, and only
       inverters follow the latch, so with any clock-tree delay COMP is back at its reset level
       when it is read. The zero-delay RTL in d_cosim reads it before CLKC falls, so no
       converter bench would show it.
     - High
     - A NOR set-reset latch on VDDA (spice/srlatch.sp) after the comparator's outputs, which
       are both low in reset, holds the decision until the next one, and COMP comes from it.
       The logic flow must still give COMP a minimum input delay (open until the flow exists).
     - decision_hold: COMP, after the level shifter back to the logic, must hold each of twelve
       2 mV decisions from 4 ns after CLKC rises to the next rise, through the CLKC fall, at
       every corner. With COMP taken from OUTP instead, the bench counts 6 errors.
   * - S2
     - The DAC and the preamplifier were each given the same half cycle. An input 0.5 LSB below
       the 768 transition leaves about 2 mV after the MSB trials, and a preamplifier still
       recovering from the 0.45 V residue of the trial before keeps bit 8 wrongly. comp_delay
       stepped from 250 mV only, and no row converted inputs beside those transitions.
     - High
     - comp_delay steps from a 0.5 V residue of the opposite sign, through a 1 kohm and 0.5 pF
       source per side like the DAC's tops. In the half cycle from the DAC step to CLKC's rise,
       the measured DAC settling to 0.25 LSB, with the preamplifier's input as load, takes at
       most 8.6 ns (ss_cold). The comparator's delay at 1 mV after the 0.5 V residue takes at
       most 1.9 ns (ss_cold) of the next half cycle. The logic and level shifter delays are not
       measured apart; the transition row runs them all together.
     - convert: transition_error_lsb, the largest code error on the inputs half an LSB either
       side of the 256 and 768 transitions, at most 1 LSB at every corner, on transistors.
   * - S3
     - VDD may sit below VDDA, and plain inverters on VDDA driven by the logic's PDI and TRST
       (high in power-down) would leave their PMOS devices 0.24 V short of off at ff_hot,
       many times over the 1 uA power-down limit. The power-down bench had one supply per
       corner.
     - High
     - Every control phase reaches VDDA through a cross-coupled level shifter
       (spice/lvlshift.sp) with no static current and no PMOS driven from the other supply.
     - power_down: the power-down current is taken in three cases, the worst one being the
       figure: clock running, clock stopped, and VDD at 1.08 V under VDDA at 1.32 V.
