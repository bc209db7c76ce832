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
