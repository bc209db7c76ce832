# Conversion control

The conversion control (`rtl/sar_ctrl.sv`, module `sar_ctrl`) runs one conversion every 13
cycles of the 26 MHz clock, which gives 2 MS/s. It tracks the input, takes the sample, walks
the DAC through ten trials from the MSB down, and presents the code on DOUT with a one-cycle
DRDY strobe. It also owns power-down. PD is asynchronous and forces every analog control
phase into its power-down state at once, and on release the control tracks long enough for
the bias and VCMT to settle before the first sample.

## Operation

Cycle k (0 to 12) begins at a rise of CLK, and T = 38.46 ns. The rise domain keeps the cycle
count and moves TRST and DRDY. The fall domain moves SMP and the DAC bits and takes the
comparator's decisions. Everything the analog side sees therefore changes on a known clock
edge, and the DAC and the preamplifier get half a cycle to settle before the next CLKC rise.
Paths between the two domains are half-cycle paths (19.2 ns).

Tracking runs from the fall of cycle 12 to the rise of cycle 2 (2.5 T). TRST falls at the rise
of cycle 2, and this is the sampling instant. SMP falls half a cycle later, and on that same
fall the MSB trial goes out (DP = 10_0000_0000, DN = 01_1111_1111). DN is the complement of
DP during a conversion. When tracking starts at the fall of cycle 12, the LSB bits (4 to 0)
drop to zero at once, while the bridge node still floats at the level those plates raised it
to, so it falls back to about VSS. The MSB bits (9 to 5) keep the final code for one more
cycle and drop at the fall of cycle 0, after SMP has tri-stated their drivers. The sampling
switches then take each MSB plate from a level whose weighted sum already matches the input,
so the tops stay near VCMT while TRST reconnects them. Clearing every bit on the edge on which
SMP rises pulled the tops 0.18 V below VSS, and clearing them all a cycle later pulled the
bridge nodes 0.8 V below it (Design failures, section Whole converter).

CLKC is CLK gated by an enable that changes only just after CLK falls, so it cannot glitch.
It rises at the rises of cycles 3 to 12. The comparator decides on that rise, and the SR latch
after it (`spice/srlatch.sp`) holds the decision on COMP while the comparator resets. At the
following fall we read COMP, which is stable by then and stays stable past the edge. COMP = 1
means the trial is too high, so that bit is cleared and the next bit is set as the new trial.
At the fall of cycle 12, bit 0 is decided and the finished code is loaded into DOUT directly,
so it carries bit 0's decision. Tracking starts again on the same edge. DRDY rises half a cycle
later, at the next rise of cycle 0, and stays high for one cycle. As an example, if COMP reads
1, 0, 1, 0 and so on from bit 9 down, the code is 01_0101_0101 = 341.

The code is offset binary. With the DAC level VREF (2c - 1023)/1024, the search ends on the
largest code whose level does not exceed the input, so the ideal code is
clamp(floor(512 Vdiff/VREF + 511.5), 0, 1023), and 0 V gives 511.

## Ports

| port | dir | meaning |
|---|---|---|
| CLK | in | 26 MHz clock, may stop in power-down |
| PD | in | power-down, active high, asynchronous |
| COMP | in | SR latch output Q, 1 means TOPP > TOPN (trial too high) |
| PDI | out | synchronised power-down for bias, comparator and buffers, high = down |
| TRST | out | top plates to VCMT, bridge nodes to VSS |
| SMP | out | input sampling switches on |
| CLKC | out | comparator clock, latch resets while low |
| DP[9:0] | out | P-side bottom plates, 1 = VREF |
| DN[9:0] | out | N-side bottom plates, the complement of DP during a conversion |
| DOUT[9:0] | out | result, offset binary |
| DRDY | out | result strobe, one cycle |

The parameter NWAIT (default 8, legal 1 to 10) sets the wake-up wait.

## Timing

| edge | what changes |
|---|---|
| fall of cycle 12 | CLKC falls, DOUT loaded (bit 0 decided on this edge), TRST and SMP rise, DP and DN bits 4 to 0 cleared, bits 9 to 5 keep the final code |
| rise of cycle 0 | DRDY rises after a completed conversion |
| fall of cycle 0 | DP = DN = 0 (bits 9 to 5 cleared) |
| rise of cycle 1 | DRDY falls |
| rise of cycle 2 | TRST falls (sampling instant) |
| fall of cycle 2 | SMP falls, MSB trial on DP and DN |
| rise of cycles 3 to 12 | CLKC rises, the comparator decides bit 9 down to bit 0 |
| fall of cycles 3 to 11 | CLKC falls, bit 12 - k kept or cleared by COMP, bit 11 - k set |

DOUT is stable from half a cycle before DRDY rises until 11.5 cycles after DRDY falls. In
`sar_ctrl` itself every output changes on the clock edge with no delay. Through the ngspice
wrapper the analog edges cross VDD/2 about 190 ps after CLK does.

## Power-down and wake-up

PDI is PD ORed with the output of a two-flop synchroniser whose flops are set asynchronously
by PD. A PD of any length, with or without a clock, raises PDI at once. PDI falls at the
second CLK rise after PD falls. While PDI is high, the outputs are forced to the power-down
state by gates after the flops, and the flops are held in reset:

| output | while PDI is high |
|---|---|
| PDI, TRST | 1 |
| SMP, CLKC, DRDY | 0 |
| DP, DN | 0 |
| DOUT | 0 (the last code is lost) |

A conversion that PD cuts short never raises DRDY, because power-down restarts the cycle
count and only a count that reaches cycle 12 through a complete conversion gives a DRDY. This
also covers a PD between the last decision and DRDY.

When PDI falls, SMP rises and TRST stays high, and the control tracks for NWAIT cycles. The
first sample is then taken as in any other conversion, at the end of an ordinary track. Counted
in CLK rises after PD falls (the first rise after the fall is rise 1):

| event | rise after PD falls | NWAIT = 8 |
|---|---|---|
| PDI falls, tracking starts | 2 | 2 |
| TRST falls, first sample | 2 + NWAIT | 10 |
| first DRDY | 2 + NWAIT + 11 | 21 |

So the wake-up from PD falling to the first DRDY lies between 20 T and 21 T, depending on
where PD falls in the cycle. The worst case, PD falling just after a rise, is just under
21 T = 807.7 ns. The RTL bench measured 807.16 ns for a PD that fell 0.5 ns after a rise.

Until the first PD every register is unknown, so a control whose PD starts low has unknown
outputs, PDI included, until PD is first raised. In silicon these registers come up at random.
PD must therefore be high at power-up, and every bench starts with PD high. In simulation the
outputs are defined as soon as PD is 1, even before any flop has been set. Note that a
simulator only sets the flops on an edge of PD or on a CLK rise while PD is high. A PD that is
1 from a variable's initial value, with no edge and no clock, leaves them unknown once PD
falls. A PD that goes from unknown to 1 at time zero counts as an edge.

## Running it in ngspice

`benches/lib/sar_ctrl_cosim.sp` holds the subcircuit

    sar_ctrl_cosim CLK PD COMP PDI TRST SMP CLKC DP9..DP0 DN9..DN0 DOUT9..DOUT0 DRDY VDD VSS

It runs `sar_ctrl` in Icarus through XSPICE's `d_cosim` (`simulation="ivlng"`). `make cosim`
compiles `rtl/sar_ctrl.sv` with the top `tests/rtl/sar_ctrl_cosim.sv` into
`build/cosim/sar_ctrl.vvp`, and the model card names it as `$ROOT/build/cosim/sar_ctrl.vvp`.
signoff links that file into each run folder and rewrites the path, so the deck finds it
wherever it runs. The deck only works through `signoff sim`, because plain ngspice does not
expand `$ROOT`.

| item | setting | why |
|---|---|---|
| inputs | `adc_bridge`, in_low = in_high = {vdd/2}, 10 ps, measured from VSS | one threshold, so no edge passes through an unknown state |
| input load | 5 fF on CLK, PD and COMP | estimated flop pin and wire |
| logic | `d_cosim`, delay 100 ps | stands for the clock-to-output delay of the cells |
| outputs | `dac_bridge`, 0 to {vdd} from VSS, 150 ps edges, input_load 1 fF | realistic edges on the shifter inputs |
| PDI, TRST | crossed inverted, bridged as VDD minus the ramp | d_cosim starts every output at 0, which is then the power-down state at the operating point |

The bridge levels follow the corner through `{vdd}`, which signoff defines. VDD is the same
{vdd} in every bench, and VSS is ground. The bridges must drive only level-shifter or buffer
inputs, never a switch gate, so the gate-drive energy comes from VDDA.

Two limits of ngspice's Icarus interface shaped the wrapper. It keeps 32 bits for each Verilog
port, so the 35 outputs leave the Verilog top as two ports (24 and 11 bits). ngspice still
sees them as one output vector, and their bits run in the order of the node list. A single
35-bit port hangs the simulation. Also, an XSPICE-side bracket after the output vector is
d_cosim's inout port, not a second output.

`benches/cosim_smoke.sp` is a short check of the wrapper. It runs the clock at 26 MHz, holds
PD high for 200 ns and feeds COMP from an alternating pulse pattern, over two conversions. It
prints `drdy_count` (2 expected) and `smoke_code` (341 expected), and exits with an error on
any other value. Run it after `make cosim` with
`signoff sim signoff/bansar.toml cosim_smoke --corner tt`.

## RTL bench

`make -s rtl-test` compiles `tests/rtl/tb_sar_ctrl.sv` under `build/rtl/` and runs it in
Icarus. The bench has an ideal comparator and SR latch, which sample the input at TRST's fall
and decide 6 ns after each CLKC rise from the DAC level implied by DP and DN. A reference model
of the timing table, kept separate from the RTL, predicts every output after every CLK edge and
every PD change, and the bench compares them 1 ps later. It prints one error count for each
case, then `failures = N` (all failed checks). The target fails when the bench cannot be built
or stops before that line.

| case | what is checked |
|---|---|
| reset | PD high from time zero with the clock stopped, then released before the clock starts, then a normal wake-up |
| conversion | every code at its centre, 0.1 mV either side of each multiple of 32, 0 V, both ends and beyond, 300 random inputs (fixed seed), each against the ideal code, and DOUT stable half a cycle before DRDY and while it is high |
| short_pd | 4 ns PD inside a half cycle and 20 ns PD across a rise, mid-conversion: PDI at once, no DRDY for the cut conversion, the next code right |
| stopped_clock | PD raised and released while the clock is stopped high (CLKC high) and stopped low |
| mid_pd | PD over three cycles mid-conversion, and between the last decision and DRDY |
| wake | PD released 0.5 ns, 19 ns and 38 ns after a rise: the first DRDY on rise 21, at most 21 T |
| unknowns | any X or Z on any output, 1 ps after it changes, from time zero on |

A run gave `failures = 0` with 1393 codes checked and `wake_rises = 21`, `wake_ns = 807.16`.

`make -s rtl-test` also runs two benches around the real-number model (Real-number model) with
its ideal parameter set, which they check is in force. Each prints its figures and its own
failure count, and the target ends with `failures = N`, the sum over the three benches. This is
the figure of the rtl_failures row.

| bench | what is checked |
|---|---|
| tests/rtl/tb_bansar_rnm.sv | model and control together: every code's centre, inputs beyond both ends, inputs 1e-3 and 1e-6 LSB either side of the transitions into 1, 256, 512, 768 and 1023 and 1e-3 LSB either side of every multiple of 32, a spread at VREF = 0.9 V, 300 random inputs with the common mode between 0.45 and 0.55 V, each exact; a coherent sine of 1024 conversions (497 periods, -1 dBFS, 0.5 ns steps), each code against the ideal code of the input at its sampling instant |
| tests/rtl/tb_reset.sv | two macros from time zero, one with its clock stopped and one running; after every change of any output, of PD or of CLK, no X or Z on DOUT, DRDY, COMP or any output of sar_ctrl; the power-down state until PDI falls, the first DRDY on rise 21 and its code. Cases: PD high from time zero with the clock stopped, released while stopped, then the clock started; PD entered and released with the clock running; PD entered with the clock running, the clock stopped low or high, PD released, the clock restarted; the clock stopped mid-conversion with CLKC high; a 4 ns PD |

Each DC input is set one cycle before its sampling instant and replaced 1 ns after it by a value
half a full scale away, so a sample taken a cycle early or late gives a wrong code. With the
ideal set a DC code must be exact. For the sine the model extrapolates each side along its last
two updates (0.5 ns apart), which bounds the error at A w^2 h^2, 8.3 uV or 0.004 LSB, so every
sine code must be the ideal code too.

The planted logic fault (tests/faults/dout_from_trial.patch) loads DOUT from the trial in place
of the decided code at the fall of cycle 12, so bit 0 always reads 1. Applied to a copy, the
benches count 20089 failures.

## Logic flow

`flow/run.sh` takes `sar_ctrl` through the kit's stock OpenROAD flow (ihp-sg13g2) from synthesis
to route and the final report, in `build/flow` on two threads, and prints `setup_slack_ns`,
`hold_slack_ns`, `route_violations` and `power_uw`. `make logic-flow` runs it, and so does the sign-off's
command bench `logic_flow`. The flow repairs and times the slow and fast Liberty corners together
with a 5 % derate (early 0.95, late 1.05). The clock tree keeps a fanout of 8, the routing tracks
sit on the cells' grid, and the fillers go in before detailed routing.

| constraint | value | reason |
|---|---|---|
| CLK | 38.461538 ns | 26 MHz |
| CLKC | generated, -combinational, on the gate's output, forwarded to the port | behind a gate OpenSTA can trace a clock's late latency through the enable's register; COMP counts from the port |
| CLKC gate | converting reaches the gate after the CLK fall | otherwise CLKC glitches high and the comparator takes a false decision; OpenSTA infers no gating check here, so the SDC adds one |
| COMP input delay | -max 3.47, -min 0.86 ns from CLKC's rise | decision_hold, CLKC at the logic's level to COMP at the logic's level over twelve 2 mV decisions: 3.4624 ns at ss_cold, 0.86874 ns at ff_hot (design review S1) |
| PD | false path | asynchronous; its fall reaches the registers only through the synchroniser |
| PDI, TRST, SMP, DP, DN | -max 11.6 ns before each CLK edge | DAC settling to 0.25 LSB takes 8.6 ns at ss_cold, plus 3 ns for the level shifter, SMP's break-before-make and margin |
| DOUT, DRDY | -max 9.6, -min -0.3 ns | a quarter period for the chip's wiring and register; 0.05 ns hold with 0.25 ns of clock skew |

The 3 ns shifter margin, the DOUT and DRDY budgets and the 15 and 20 fF loads are estimates,
not measurements. A run at a0d7f75 with the delay figures added to decision_hold gave a setup
slack of 5.53 ns (DN through PDI's gating, launched at a CLK rise), a hold slack of 0.083 ns
(DRDY at the fast corner) and 0 route violations in 109 s, on 4795 um2 of cells in a 153 x
153 um die. COMP has 13.6 ns of setup and 20.5 ns of hold slack, and the CLKC gate 0.22 ns to
spare at the fast corner. The flow's slack comes from one session with both corners loaded;
OpenSTA with one corner at a time on the routed layout gave a hold slack of 0.090 ns.

`power_uw` is the flow's own report_power in its final report (6_finish.rpt, after extraction),
the larger of its two corners. The flow sets no switching activity, so OpenSTA's default holds:
every pin is unannotated, the inputs take its default toggle rate of 0.1 a clock period, and the
registers' and gates' activity is propagated from them through the cells; CLK runs at its 26 MHz
period. The figure is therefore an estimate: two thirds of it is the registers' internal power,
which the clock sets, and COMP in a real conversion toggles more often than the default. A run
on the logic and flow settings of 4e95bee (`make logic-flow`, 98 s) gave 105 uW at the fast
corner (1.32 V, -40 C) and 69.8 uW at the slow one (1.08 V, 125 C); of the fast corner's total,
the registers took 65 % and the clock tree 32 %.
