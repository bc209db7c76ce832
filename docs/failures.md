# Design failures

Each entry says what failed, why, and what fixed it.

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
