# Conversion control

The conversion control (`rtl/sar_ctrl.sv`, module `sar_ctrl`) runs one conversion every 13
cycles of the 26 MHz clock, which gives 2 MS/s. It tracks the input, takes the sample, walks
the DAC through ten trials from the MSB down, and presents the code on DOUT with a one-cycle
DRDY strobe. It also owns power-down. PD is asynchronous and forces every analog control
phase into its power-down state at once, and on release the control tracks long enough for
the bias and VCMT to settle before the first sample. RSTN does what PD does and also resets
the comparator's offset trim to mid-code. A release that finds CAL high first calibrates the
trim (section Calibration) and then converts.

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
| PD | in | power-down, active high, asynchronous; keeps the trim |
| COMP | in | SR latch output Q, 1 means TOPP > TOPN (trial too high) |
| RSTN | in | reset, active low, asynchronous: the power-down state, and the kept trim set to 64 |
| CAL | in | calibrate on this release: taken at the CLK rise on which PDI falls |
| PDI | out | synchronised power-down for bias, comparator and buffers, high = down |
| TRST | out | top plates to VCMT, bridge nodes to VSS |
| SMP | out | input sampling switches on |
| CLKC | out | comparator clock, latch resets while low |
| DP[9:0] | out | P-side bottom plates, 1 = VREF |
| DN[9:0] | out | N-side bottom plates, the complement of DP during a conversion |
| TRIM[6:0] | out | comparator offset trim, offset binary; a higher code pushes toward COMP = 1 |
| DOUT[9:0] | out | result, offset binary |
| DRDY | out | result strobe, one cycle |

The parameter NWAIT (default 8, legal 1 to 10) sets the wake-up wait, and NCAL (default 16,
legal 1 to 64) the number of decisions in each trial of the calibration.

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
| TRIM | 0 (the trim's unit currents are off in power-down anyway; the kept trim is not lost) |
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

RSTN low acts as PD high: the synchroniser is set and PDI rises at once, and RSTN's rise
releases it as PD's fall does, with the same wake-up and the same counts, the rise that takes
CAL included. RSTN alone also sets the kept trim to mid-code, 64.

Power-up: RSTN low and PD high. Until RSTN or PD has acted every register is unknown, and in
silicon these registers come up at random. While RSTN is low or PD is high the outputs are the
power-down state, defined even before any flop has been set, since PDI takes PD and RSTN
directly. RSTN then rises, which leaves the kept trim at 64, and PD falls, with CAL high for a
calibration. A control whose RSTN was never low has no defined trim until its first
calibration, and one whose PD and RSTN never acted has unknown outputs. A simulator only sets
the flops on an edge of PD or RSTN, or on a CLK edge while they hold them. A level that holds
from a variable's initial value, with no edge and no clock, leaves them unknown once released;
a PD or RSTN that goes from unknown to its level at time zero counts as an edge.

## Calibration

The comparator's offset trim (Comparator and bias) is a 7-bit offset-binary current DAC on the
preamplifier's outputs. A higher TRIM code acts as a more positive comparator input, so it
pushes the comparator toward COMP = 1. After a release that found CAL high, the control waits
NWAIT tracking cycles for the bias as usual, then calibrates. TRST stays high, so both tops sit
on VCMT through their reset switches and the comparator sees zero difference at its normal
common mode. SMP is low, so no live input drives current through the reset switches, DP = DN =
0, and CLKC pulses as in a conversion. The control searches the trim bits MSB first, by
successive approximation from mid-code 64. Each trial is decided by NCAL comparator decisions.
If more than half read COMP = 1, the trial is too high and its bit is cleared, the same sign
rule as a conversion; a tie keeps the bit. The search ends on the largest code whose shift does
not exceed the offset, or at 0 or 127 for an offset beyond the range.

NCAL = 16 is set by the comparator's noise, at most 0.30 mV rms (the input-referred noise row,
ss_hot), against the trim's 0.2 mV step. Near the balance point each decision reads 1 with
probability 1/2 + d/(sigma sqrt(2 pi)) for a trial d away, so the count of ones among N moves by
N d/(sigma sqrt(2 pi)) against its own spread of sqrt(N)/2. The majority therefore acts as a
comparator with noise sigma sqrt(pi/2)/sqrt(N): 0.19 mV for N = 4, about one step, and 0.094 mV
for N = 16, half a step. Each doubling of N costs 7 N cycles more. In the RTL bench, 12
calibrations with 0.3 mV rms of noise left at most 0.248 mV, against 0.2 mV for the step alone.

| event (NWAIT = 8, NCAL = 16) | CLK rise after PD falls |
|---|---|
| PDI falls, CAL taken, tracking starts | 2 |
| end of the wait: TRIM = 64, the first trial | 2 + NWAIT = 10 |
| fall after it: SMP falls, CLKC enabled | 10.5 |
| CLKC rises, a decision each | 11 to 122 (7 NCAL = 112) |
| falls 26.5, 42.5, ... 122.5: trials decided, bits 6 down to 0 | 2 + NWAIT + 16 k, k = 1 to 7, plus half a cycle |
| fall after the last decision: kept trim written, SMP rises (as the fall of cycle 12) | 122.5 |
| rise of cycle 0 of an ordinary track, TRIM from the kept register | 123 |
| TRST falls, first sample | 125 = 2 + NWAIT + 7 NCAL + 3 |
| first DRDY | 136 = 2 + NWAIT + 7 NCAL + 14 |

So the first DRDY comes 115 cycles (7 NCAL + 3) later than without CAL: between 135 T and 136 T
after PD falls, at most 5.231 us at 26 MHz against 0.808 us, of which the search itself takes
112 T = 4.31 us. The RTL bench measured 5.226 us for a PD that fell 5 ns after a rise. CAL is
taken at the second CLK rise after PD falls, which comes at most 2 T after it: CAL must be at
its level when PD falls and held for at least 2 T (77 ns) after. A release with CAL low wakes in
the usual 21 rises and keeps the trim.

The search runs in a working register; a kept register holds the result. TRIM is 0 while PDI
is high, the working register from the end of the wait to the rise after the last decision
(the calibration), and the kept register otherwise. The kept register takes the working
register's value only at the fall of the last decision, and only RSTN clears it (to 64). A PD
or RSTN in mid-search therefore leaves the previous trim in place (or 64 after RSTN), and a
later wake-up with CAL low uses it. PD alone never touches it, so a sleep keeps the trim. The
select between the two changes only at rises, while the working register is steady: at its
start the working register already holds 64, and at its end the two hold the same code.

### Calibration in the model and on transistors

The model bench calibrates the model in every mismatch sample, with the comparator's offset,
noise and the trim's bit weights measured on the extracted comparator in that sample (rows
cal_residual and dac_mid_term). Over the 30 samples at tt the untrimmed offset ran from -5.8 to
+4.3 mV, the codes found from 45 to 78, and the offset left after the calibration was at most
0.449 mV (sample 22, mean 0.19 mV) against the 0.5 mV row. The worst samples are those where a
bit's step is wider than its binary share, so the search stops a step short. Half the DAC's
mid-scale DNL, which the calibration cannot see since the tops are held on VCMT, had a sigma of
0.30 mV (largest 0.63 mV, sample 19).

On transistors, benches/calibrate.sp runs the whole converter with the control in d_cosim in
two fixed-seed mismatch samples at tt: a wake with CAL low converts the centres of codes 511
(0 V) and 512 (+1.95 mV) untrimmed, a wake with CAL high calibrates and converts them again, and
a last wake with CAL low must keep the trim and wake in time.

| sample | untrimmed codes | trim code found | calibrated codes | trim after the CAL-low wake | wake-up |
|---|---|---|---|---|---|
| 1 | 508, 509 | 45 | 511, 512 | 45 | 0.807 us |
| 2 | 512, 513 | 68 | 511, 512 | 68 | 0.807 us |

Both samples convert the two centres wrong untrimmed (by three codes and by one) and right after
the calibration (CI run at 0e0a603). The deck runs about 245 clock cycles a sample, about 9
core-minutes, so it runs in two samples and the model holds the residual over 30.

## Running it in ngspice

`benches/lib/sar_ctrl_cosim.sp` holds the subcircuit

    sar_ctrl_cosim CLK PD COMP RSTN CAL PDI TRST SMP CLKC DP9..DP0 DN9..DN0 TRIM6..TRIM0
                   DOUT9..DOUT0 DRDY VDD VSS

It runs `sar_ctrl` in Icarus through XSPICE's `d_cosim` (`simulation="ivlng"`). `make cosim`
compiles `rtl/sar_ctrl.sv` with the top `tests/rtl/sar_ctrl_cosim.sv` into
`build/cosim/sar_ctrl.vvp`, and the model card names it as `$ROOT/build/cosim/sar_ctrl.vvp`.
signoff links that file into each run folder and rewrites the path, so the deck finds it
wherever it runs. The deck only works through `signoff sim`, because plain ngspice does not
expand `$ROOT`.

| item | setting | why |
|---|---|---|
| inputs | `adc_bridge`, in_low = in_high = {vdd/2}, 10 ps, measured from VSS | one threshold, so no edge passes through an unknown state |
| input vector | CLK, PD, COMP, RSTN, CAL | one input vector, as d_cosim needs |
| input load | 5 fF on CLK, PD, COMP, RSTN and CAL | estimated flop pin and wire |
| logic | `d_cosim`, delay 100 ps | stands for the clock-to-output delay of the cells |
| outputs | `dac_bridge`, 0 to {vdd} from VSS, 150 ps edges, input_load 1 fF | realistic edges on the shifter inputs |
| PDI, TRST | crossed inverted, bridged as VDD minus the ramp | d_cosim starts every output at 0, which is then the power-down state at the operating point (TRIM 0 included) |

The bridge levels follow the corner through `{vdd}`, which signoff defines. VDD is the same
{vdd} in every bench, and VSS is ground. The bridges must drive only level-shifter or buffer
inputs, never a switch gate, so the gate-drive energy comes from VDDA.

Two limits of ngspice's Icarus interface shaped the wrapper. It keeps 32 bits for each Verilog
port, so the 42 outputs leave the Verilog top as two ports: the phases with the trim after DN0
(31 bits) and the results (11 bits). ngspice still sees them as one output vector, and their
bits run in the order of the node list. A single port of more than 32 bits hangs the
simulation. Also, an XSPICE-side bracket after the output vector is d_cosim's inout port, not
a second output. A bench must drive RSTN from a source that is 0 at time zero and rises later,
as the smoke bench does: Icarus then sees RSTN fall from unknown at time zero, which is the
power-down state with the kept trim set to 64. With RSTN tied to VDD from time zero Icarus sees
it rise from unknown, the kept trim is never set, and a run of the smoke bench that way read
TRIM as 0 in place of 64 at the first DRDY (the bridges put an unknown bit at VDD/2).

`benches/cosim_smoke.sp` is a short check of the wrapper. It runs the clock at 26 MHz, holds
RSTN low for 50 ns and PD high for 200 ns, keeps CAL low, and feeds COMP from an alternating
pulse pattern, over two conversions. It prints `drdy_count` (2 expected), `smoke_code` (341
expected) and `smoke_trim` (TRIM at the first DRDY, 64 expected, after 0 at time zero), and
exits with an error on any other value. Run it after `make cosim` with
`signoff sim signoff/bansar.toml cosim_smoke --corner tt`.

## RTL bench

`make -s rtl-test` compiles `tests/rtl/tb_sar_ctrl.sv` under `build/rtl/` and runs it in
Icarus. The bench has an ideal comparator and SR latch, which sample the input at TRST's fall
and decide 6 ns after each CLKC rise from the DAC level implied by DP and DN. While TRST is high
its comparator is one of known offset instead: it decides sign(t(TRIM) - offset + noise), t the
trim's shift from code 64, in ideal 0.2 mV steps or in uneven ones (overlaps below bits 2 and
5, a 0.1 mV gap below bit 6), with seeded Gaussian noise. A reference model of the timing
table and of the calibration, kept separate from the RTL, predicts every output, TRIM
included, after every CLK edge and every change of PD or RSTN, and the bench compares them 1
ps later. The reference takes each trial's majority from the COMP values it reads, so every
decision of a noisy search is checked too, and a search written apart from it gives each
noise-free calibration's known answer. It prints one error count for each
case, then `failures = N` (all failed checks). The target fails when the bench cannot be built
or stops before that line.

| case | what is checked |
|---|---|
| reset | PD high and RSTN low from time zero with the clock stopped, RSTN released, PD released before the clock starts, then a normal wake-up |
| conversion | every code at its centre, 0.1 mV either side of each multiple of 32, 0 V, both ends and beyond, 300 random inputs (fixed seed), each against the ideal code, and DOUT stable half a cycle before DRDY and while it is high |
| short_pd | 4 ns PD inside a half cycle and 20 ns PD across a rise, mid-conversion: PDI at once, no DRDY for the cut conversion, the next code right |
| stopped_clock | PD raised and released while the clock is stopped high (CLKC high) and stopped low |
| mid_pd | PD over three cycles mid-conversion, and between the last decision and DRDY |
| wake | PD released 0.5 ns, 19 ns and 38 ns after a rise: the first DRDY on rise 21, at most 21 T |
| cal_known | ideal steps, offsets of 3.17, -5.43, 0, 0.05, -0.05 mV (codes 79, 36, 64, 64, 63), 12.7 and 20 mV (127), -12.7 and -20 mV (0): each code, 112 decisions, the first DRDY on rise 136 |
| cal_uneven | uneven steps, five offsets from -7.7 to 11 mV: each code as the separate search gives it |
| cal_noisy | 0.3 mV rms of noise, 12 offsets drawn within 10 mV either side (fixed seed): every majority as read, the residual within 0.5 mV |
| cal_pd | after a calibration to 79, PD in the middle of each of the seven trials of a search for 36, and 1 ns before its last decision: TRIM 79 after the next wake-up, which takes 21 rises; PD 1 ns after the last decision: 36 |
| cal_rstn | RSTN for 20 ns in the fourth trial, and RSTN in power-down: TRIM 64 after the next wake-up, in 21 rises |
| cal_stopped_clock | the clock stopped for 300 ns high (CLKC high) in the third trial and low in the sixth: the same code, the first DRDY still on rise 136 |
| cal_kept | CAL low after a calibration, two wake-ups: the trim kept, 21 rises each |
| unknowns | any X or Z on any output, 1 ps after it changes, from time zero on |

A run gave `failures = 0` with 1393 codes checked and `wake_rises = 21`, `wake_ns = 807.16`,
`cal_rises = 136`, `cal_us = 5.226`, `cal_noisy_worst_mv = 0.2481` and 33 searches completed.

`make -s rtl-test` also runs three benches around the real-number model (Real-number model). Two
run its ideal parameter set, which they check is in force; the third sets the comparator's
offset, noise and trim weights in the model itself. Each prints its figures and its own failure
count, and the target ends with `failures = N`, the sum over the four benches. This is the
figure of the rtl_failures row.

| bench | what is checked |
|---|---|
| tests/rtl/tb_bansar_rnm.sv | model and control together, RSTN low for the first 5 ns and CAL low, TRIM 64 and the effective offset 0 at every DRDY: every code's centre, inputs beyond both ends, inputs 1e-3 and 1e-6 LSB either side of the transitions into 1, 256, 512, 768 and 1023 and 1e-3 LSB either side of every multiple of 32, a spread at VREF = 0.9 V, 300 random inputs with the common mode between 0.45 and 0.55 V, each exact; a coherent sine of 1024 conversions (497 periods, -1 dBFS, 0.5 ns steps), each code against the ideal code of the input at its sampling instant |
| tests/rtl/tb_reset.sv | three macros from time zero, one with its clock stopped and one running, both with PD high and RSTN low at first, and one with PD low and RSTN low from time zero, its clock running; after every change of any output, of PD, RSTN or CLK, no X or Z on DOUT, DRDY, COMP or any output of sar_ctrl, TRIM included; the power-down state (TRIM 0) until PDI falls, TRIM 64 after it (CAL low), the first DRDY on rise 21 after each release and its code. Cases: PD high from time zero with the clock stopped, released while stopped, then the clock started; PD entered and released with the clock running; PD entered with the clock running, the clock stopped low or high, PD released, the clock restarted; the clock stopped mid-conversion with CLKC high; a 4 ns PD; RSTN released with PD low, RSTN low for 7 ns mid-conversion and across two rises |
| tests/rtl/tb_model_cal.sv | the model's calibration, each after RSTN: an offset of 3.137 mV with ideal steps and no noise (the known code 79, residual at most one step), -5.43 mV with uneven steps and 0.3 mV rms of noise (residual within 0.5 mV), 20 mV (127); the first DRDY on rise 136, and the calibrated converter gives 511 and 512 at the centres of those codes. A run gave residuals of 0.137, 0.210 and 7.4 mV, and 0 V converted to 513, 508 and 521 untrimmed and to 511, 511 and 515 trimmed |

Each DC input is set one cycle before its sampling instant and replaced 1 ns after it by a value
half a full scale away, so a sample taken a cycle early or late gives a wrong code. With the
ideal set a DC code must be exact. For the sine the model extrapolates each side along its last
two updates (0.5 ns apart), which bounds the error at A w^2 h^2, 8.3 uV or 0.004 LSB, so every
sine code must be the ideal code too.

The planted logic faults are patches that the sign-off applies to a copy. The first
(tests/faults/dout_from_trial.patch) loads DOUT from the trial in place of the decided code at
the fall of cycle 12, so bit 0 always reads 1. The second (tests/faults/cal_wrong_sign.patch)
keeps a trim bit on a majority of COMP = 1 and clears it on a majority of COMP = 0, so every
search runs to 0 or 127. Applied to a copy at 146f73e, the benches count 20190 and 9225
failures.

## Logic flow

`flow/run.sh` takes `sar_ctrl` through the kit's stock OpenROAD flow (ihp-sg13g2) from synthesis
to route and the final report, in `build/flow` on two threads, and prints `setup_slack_ns`,
`hold_slack_ns`, `route_violations`, `power_uw` and `power_default_uw`. `make logic-flow` runs
it, and so does the sign-off's command bench `logic_flow`. The flow repairs and times the slow
and fast Liberty corners together with a 5 % derate (early 0.95, late 1.05). The clock tree keeps
a fanout of 8 and is built of buf_2 and buf_4, the routing tracks sit on the cells' grid, and
the fillers go in before detailed routing.

| constraint | value | reason |
|---|---|---|
| CLK | 38.461538 ns | 26 MHz |
| CLKC | generated, -combinational, on the gate's output, forwarded to the port | behind a gate OpenSTA can trace a clock's late latency through the enable's register; COMP counts from the port |
| CLKC gate | converting reaches the gate after the CLK fall | otherwise CLKC glitches high and the comparator takes a false decision; OpenSTA infers no gating check here, so the SDC adds one. Synthesis makes the gate a NOR3 or an AND3, so the SDC traces each input back over buffers and inverters to CLK and to the converting register, and takes the check's edges from the inversions it meets |
| COMP input delay | -max 3.47, -min 0.86 ns from CLKC's rise | decision_hold, CLKC at the logic's level to COMP at the logic's level over twelve 2 mV decisions: 3.4624 ns at ss_cold, 0.86874 ns at ff_hot (design review S1) |
| PD, RSTN | false path | asynchronous; their release reaches the registers only through the synchroniser, and RSTN's also the kept trim, which changes only at the end of a calibration |
| CAL | -max 9.6, -min 0 ns from CLK | taken at one CLK rise from a chip register, with the results' quarter period for the chip's wiring |
| PDI, TRST, SMP, DP, DN, TRIM | -max 11.6 ns before each CLK edge | DAC settling to 0.25 LSB takes 8.6 ns at ss_cold, plus 3 ns for the level shifter, SMP's break-before-make and margin; the trim changes at the same edges as the bits |
| DOUT, DRDY | -max 9.6, -min -0.3 ns | a quarter period for the chip's wiring and register; 0.05 ns hold with 0.25 ns of clock skew |

The 3 ns shifter margin, the DOUT and DRDY budgets and the 15 and 20 fF loads are estimates,
not measurements. A run at 146f73e (`make logic-flow`, 127 s) gave a setup slack of 5.11 ns
(DP7 through PDI's gating, launched at a CLK rise, slow corner), a hold slack of 0.116 ns (fast
corner) and 0 route violations, on 8002 um2 of cells (564 cells: 75 flops and the clock gate's
latch) in a 188 x 188 um die, 35 % used. The CLKC gate has 0.12 ns to spare at the fast corner,
CAL 0.13 ns of hold and 28.3 ns of setup, and TRIM 5.52 ns. OpenSTA infers the gating check of
the calibration's clock gate itself, with 18.6 ns of setup and 38.7 ns of hold to spare, and
its latch has 19.0 ns of setup and 0.15 ns of hold. Before the calibration the control took
4795 um2 with 45 flops, at 5.53 ns of setup slack and 0.083 ns of hold slack.

`power_uw` comes from OpenSTA's report_power in the flow's final database (6_final.odb with its
extracted 6_final.spef and both Liberty corners, `flow/power.tcl`), with the switching activity
of a VCD, the larger of its two corners. The VCD comes from `tests/rtl/tb_power.sv`, a short
bench that run.sh compiles with the flow's netlist (6_final.v) and the kit's cell models, with no
delays: RSTN low for 10 ns, PD released with CAL high, a calibration against a comparator of
3.17 mV offset and 0.3 mV rms noise (code 79, 5.22 us), then 41 conversions of a -1 dBFS sine
near 0.95 MHz, every code checked, 25.3 us in all, of which the calibration is a fifth. Every
one of the netlist's 1813 pins is annotated from it, and run.sh fails on any pin left
unannotated. The same bench on the RTL gives a VCD whose internal names match none of the
netlist's pins: OpenSTA annotated only the 47 ports from it and propagated the rest, which gave
372 uW (fast corner) where the netlist's VCD gave 302 uW, both on an earlier layout without the
clock gate and with a clock tree of buf_16, so the netlist is simulated. `power_default_uw` is
the flow's own report_power (6_finish.rpt) at OpenSTA's default activity: no
set_power_activity, the inputs at 0.1 transitions a clock period and high half the time,
propagated through the cells, CLK at 26 MHz.

The run at 146f73e gave 173 uW with the VCD at the fast corner (1.32 V, -40 C) and 115 uW at the
slow one (1.08 V, 125 C), against 189 and 124 uW at the default activity. Of the fast corner's
173 uW, the flops' internal power takes 106 uW (61 %), nearly all of it their clock pins', and
the clock tree 51 uW (29 %): a figure the clock sets, which the activity moves little. Two
changes brought it there from 302 uW. The stock flow built the clock tree of buf_16, which
took 141 uW; limited to buf_2 and buf_4 it took 69 uW (230 uW in all). The calibration's 28
registers (the working and kept trims, the trial bit, the decision and majority counts and
`calibrating`) then took the fall clock in every conversion; on their gated clock they take it
only in the calibration, which gave 173 uW.

The calibration's registers run on `cal_clock`, the fall clock gated by `cal_run`. That is a
fall register, set at the fall before the wait's last rise when CAL was taken high and cleared
at the last decision, so the gated clock rises at the falls from the one after the wait's last
rise to the last decision's, and at no other. Its enable is latched while CLK is high, when the
gate's output is held low, and cal_run, which changes only at falls, has settled before the
latch opens. The result register and the conversion's registers keep the plain fall clock.
