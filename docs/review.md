# Review findings and their tests

The plan's review found ten faults (R1 to R10), and a second reading found three more (S1 to
S3, in doc/design_review.rst). Each is fixed in the design and owed a test or run. This table
names the test, where it stands, and its last result. The results come from the whole sign-off
run `signoff run signoff/bansar.toml` at commit 89e8db5, on the schematic with estimated wire
loads; each gives the worst corner.

| # | finding | fix in the design | test or run | result |
|---|---|---|---|---|
| R1 | the LSB bridge node swung past both rails | MSB segment plus one extra unit sample the input; LSB bottoms at VSS and the bridge node reset to VSS while tracking; LSB bits clear at the track start while the bridge node floats, MSB bits a cycle later; the sampling tgs turn on slowly, so the top-plate reset holds TOP when the plates step to the next input | convert: node_excursion_mv over the whole run, TOP and both bridge nodes, every corner, limit 100 mV | met: 29.5 mV at ff_hot (16.5 to 29.5 mV over the corners) |
| R2 | alpha >= 0.85 could not hold with an 80 fF DAC | unit 4 x 4 um (24.6 fF), Cs = 32 Cu = 0.79 pF a side | alpha: alpha, cs_ff, ctop_ff with the real comparator as load, row alpha >= 0.85 at every corner | met: alpha 0.893 at ss_hot; cs_ff 711 at ff_hot |
| R3 | the leakage rule was backwards for sg13_lv | every static branch cut by a minimum-length switch; PMOS gates to VDDA; level shifters with no PMOS driven from the other supply | power_down at ff_hot with each block's share | met: 0.207 uA at ff_hot (level shifters 0.119, DAC 0.061, comparator 0.022, bias 0.005) |
| R4 | the noise budget did not add up | alpha in every term; Cs >= 0.45 pF | the model bench's budget from measured pieces | pending: the model is not built |
| R5 | the bridge's matching and parasitic | Cb from (32 Cu + C_BR) / 31 with the bridge node's load stated; mm_ok=1 on every unit | SNDR and segment-boundary DNL over 30 mismatch samples | pending: the model is not built; alpha prints seg_err_lsb without mismatch |
| R6 | short switches are dead at mid-rail at ss_cold | tg of 0.5 um NMOS and 0.3 um PMOS, scaled per plate; reset tg of 1 um devices with a switched well | sampling: tau at five levels, spread and tracking error | met: tau_max 0.267 ns, spread 0.241 ns, track_err 0.116 LSB, all at ss_cold |
| R7 | a latch with short NMOS inputs is off at the preamp's level at ss_cold | latch inputs 1 um long, 0.15 V of overdrive at ss_cold | comp_delay at ss_cold, driven by the real preamplifier | met: delay_ns 1.88 at ss_cold (limit 12) |
| R8 | bit 0, DOUT and DRDY on one edge; the code at 0 V | DOUT takes bit 0's decision at the fall of cycle 12, DRDY half a cycle later; ideal code floor(512 Vdiff/VREF + 511.5) | rtl (DOUT stable at DRDY's rise), convert (codes read at DRDY's rise, 0 V gives 511) | met: rtl failures 0; convert code error 0 LSB at every corner, 0 V gives 511 |
| R9 | power-down entry and release were unsafe | PD asserts PDI asynchronously, released two rises later; outputs defined from time zero; NWAIT = 8 cycles of tracking | rtl (short PD pulse, stopped clock, PD mid-conversion), power_down (clock running and stopped), wakeup (PD released 0.5 ns after a CLK rise) | met: rtl failures 0; power_down 0.207 uA in both cases; t_wake_us 0.807 at every corner |
| R10 | the floating TOP droops at ff_hot | reset switch sized for R6 and its PMOS well switched to VDDA during the conversion | sampling: top_droop_lsb at every corner | met: top_droop_lsb 0.149 at ff_hot |
| S1 | COMP lost at the latch reset | SR latch after the comparator | decision_hold at every corner | met: 0 hold errors at every corner |
| S2 | DAC and preamplifier share one half cycle untested | comp_delay from a 0.5 V residue; inputs beside the 256 and 768 transitions | convert: transition_error_lsb at every corner | met: 0 LSB at every corner |
| S3 | PD current with VDD below VDDA | level shifters on every phase | power_down: third window at VDD = 1.08 V | met: 0.207 uA at VDD = 1.08 V, VDDA = 1.32 V, ff_hot |
