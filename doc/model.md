# Real-number model

`model/bansar_rnm.sv` (module `bansar_rnm`) is the macro for the chip's simulations. Its pins
are those of the macro, with the analog ones as reals, and it contains the real conversion
control, `rtl/sar_ctrl.sv`. Only the analog half is written as equations, and every figure in
them is measured by block simulations at the corner that the model stands for.

| pin | type | meaning |
|---|---|---|
| INP, INN | input real | input pins, V |
| VREF | input real | DAC reference, V; the weights scale with it |
| CLK, PD | input | as on the macro |
| DOUT[9:0], DRDY | output | as on the macro |

The parameter NWAIT is passed to `sar_ctrl`.

## Equations

The comparator sees the difference of the two top plates, and the model works in that
difference. For a trial code c on DP (DN is its complement) and a sampled input difference v,

    x(c) = top_zero + sum of w_k over the bits k set in c  -  gain * v  -  offset  +  noise * n

where n is a fresh standard normal draw for each decision. COMP = 1 (trial too high) when x > 0.
With the ideal set (gain 1, w_k = VREF 2^k / 512, top_zero = -(sum of w_k) / 2) the search ends
on floor(512 v / VREF + 511.5), the ideal code of Conversion control, section Operation.

**Offset trim.** The offset in force is the measured one, taken at trim code 64, less the trim's
shift from there:

    offset_eff = offset - (t(TRIM) - t(64)),   t(c) = sum of trim_w_k over the bits k set in c

so a higher code pushes toward COMP = 1. The model exposes offset_eff as the real signal
`comparator_offset`, which a bench reads hierarchically. While TRST is high at CLKC's rise (the
calibration) both tops sit on VCMT, and the comparator sees no difference at all:
x = -offset_eff + noise * n. With CAL low the trim stays at 64 and the codes are those of the
model without the trim.

**Sampling.** At TRST's fall each side is taken at its current level, less two lags, and plus a
kT/C draw:

    v_side = level - (tau(level) + top_lag) * slope + sqrt(k T gain / Cs) * n

tau(level) is the bottom plates' lag behind the pin through the sampling switch. top_lag is the
rest of the sample's lag behind TRST. While tracking, the reset switch holds TOP against the
current that the sampled plates pass, so TOP sits ahead of VCMT by R Cs times the slope, and that
charge is kept when TOP is released; and the switch opens only after TRST, at the logic's level,
has passed through the level shifter and the reset switch's gate has fallen. The sample therefore
lags TRST's crossing by 1.5 ns at tt and 3.5 ns at ss_hot, far more than the switch's own 0.03
to 0.15 ns. It is the same at every level, so it is a delay and costs no SNDR, but without it
the model's codes on a sine missed the transistors' by up to 4 LSB (Design failures).
benches/model/release.sp measures the whole lag on the converter's own sequence, and top_lag is
what is left of it after tau at 0.5 V. The top plate holds Cs / gain when it is released, so
sqrt(k T gain / Cs) is its kT/C referred to the input. An input is read as a ramp between its last two updates and carried along it to
the sampling instant, so a sine driven on a fine step is sampled where it is, not where it was at
its last update. An input that has not moved for 10 ns is taken as held, so a DC step is never
extrapolated.

**Decision delay.** The delay against the overdrive |x| is interpolated in log |x| between the
measured points and extended below the smallest one along the latch's regeneration slope, so an
overdrive of zero never decides. COMP takes the decision after that delay. If CLKC falls first,
the latch resets undecided and COMP keeps its last value, as the SR latch does.

**Wake-up.** After PDI falls the comparator decides nothing until the bias has settled (the
measured settling time). This is the model's simplification of the transistors, whose first
decisions are slow and then wrong while VBN and VCMT rise. With NWAIT = 8 the first sample comes
308 ns after PDI falls, later than the bias settles at every corner, so a normal wake-up is not
affected.

## Parameters

The model reads its parameters from a file given as `+bansar_params=FILE`, one `name value`
per line. A missing or unknown name, or an unreadable line, stops the simulation. Without the
plusarg the model runs its ideal set (no offset, noise, delay or tracking error, binary
weights, no settling time) and prints a line saying so. `+bansar_seed=N` sets the seed of the
noise draws.

| name | unit | measured by |
|---|---|---|
| w0_v .. w9_v | V at the comparator's input | benches/dac_weights.sp, both sides with the bridge and the comparator's load, each bit's major carry at balanced tops |
| top_zero_v, gain | V, V/V | the same run: TOPP - TOPN at code 511 with 0 V sampled and at code 767 with VREF/2 sampled. The DAC side of the two differs by w9 - w8, so gain = (w9 - w8 - (x767 - x511)) / (VREF/2) and top_zero = x511 - (w0 + ... + w8) |
| vref_v | V | the corner's VREF, at which the weights were measured |
| offset_v | V | benches/comp_offset.sp, bisection on the decision |
| noise_v | V rms | benches/comp_noise.sp, an estimate from .noise of the preamplifier with the latch referred through its gain |
| delay_od_v_N, delay_ns_N | V, ns | benches/comp_delay.sp at 1, 10 and 100 mV after a 0.5 V opposite residue, the worse polarity; below 1 mV the model carries the regeneration slope on, since the 0.1 mV cases lie within the comparator's offset and memory with the trim at mid-code |
| track_level_v_N, track_tau_ns_N | V, ns | benches/sampling.sp up to its tau fit: the charge-weighted delay of the sampled plates at nine input levels |
| top_lag_ns | ns | benches/model/release.sp: both sides sampled as a conversion samples (TRST_L through the converter's level shifter, SMP half a clock later, then every plate driven to code 0 before the tops are read), twice held to give the gain and once on a ramp of 10 mV/ns a side through 0.5 V; the sample's lag behind TRST_L's VDD/2 crossing, less track_tau at 0.5 V |
| cs_f | F | benches/model/cs.sp: the charge one side's top plate takes from a 0.6 V input ramp |
| bias_settle_ns | ns | benches/bias_settle.sp: PD release to VBN and VCMT within 1 mV |
| temp_c, seed | C, - | the corner's temperature; the run's seed |
| trim_w0_v .. trim_w6_v | V at the comparator's input, toward COMP = 1 | optional: the input-referred shift when trim bit k goes from 0 to 1; without them the ideal 0.2 mV 2^k |

## Benches

`benches/model/model.py` runs every block deck above on the corner's netlists (signoff's
header and cells, the comparator extracted), writes the parameter file in its run folder,
compiles the model with `benches/model/tb_model.sv` there, and runs it. Nothing is shared
between runs.

| bench | runs | prints |
|---|---|---|
| model | every corner: all parameters; the model on a coherent sine of 1024 conversions, 497 periods (0.9707 MHz), -1 dBFS, no window; the 12 DC inputs of tests/cases/model_dc_inputs.txt on the model and on the whole converter in transistors, with a warm-up conversion first | sndr_db, sfdr_db, enob, code_error_lsb (largest model-transistor difference), code_error_quiet_lsb (the same with the model's noise off), the noise budget |
| model_mismatch | 30 fixed-seed mismatch samples at tt: offset, noise, weights and Cs of the sample; no comparator delay, tracking error or settling time, and the bench says so | sndr_db (row sndr_mismatch, at least 54 dB in every sample) |
| model_dac | tt: the DAC weights alone, every other parameter ideal | sndr_db (row sndr_dac, at least 54 dB), the DAC's planted fault's row |

The sine's phase puts its zero crossing 100 ns before a sampling instant. With a sample on the
zero crossing the samples come in exact opposite pairs, and even the ideal set gives 60.7 dB
in place of about 61.1 dB. Transistors are noiseless in a transient, while the model draws its
comparator noise and kT/C, so at a quarter LSB from a transition a draw can move the model's
code by one. code_error_quiet_lsb shows the agreement of everything else.

The DC inputs lie a quarter LSB either side of the major carries into 256, 512 and 768 and of
six multiples of 32. There the weights, the gain and the offset decide the code, and each input
takes one conversion of about a minute of one core on transistors.

## Noise budget

The model bench prints the budget of design review R4 from the measured pieces, each as an rms
error at the input:

| piece | from |
|---|---|
| quantisation | LSB / sqrt(12), LSB = 2 VREF / 1024 |
| comparator | noise_v / gain |
| kT/C | sqrt(2 k T / (gain Cs)) for the two sides |
| tracking | the lag of each side on the -1 dBFS sine, less the part that is the same at every level (a fixed delay, fitted out against the slope) |
| DAC | each visited code's level from the weights against the straight line through them, over one period of the sine |

Their root sum and the SNDR it predicts (budget_total_mv, budget_sndr_db) are printed beside
the SNDR the model gives.

## Sine on transistors

`make sine-transistor` converts a coherent sine of 32 conversions (15 periods, 0.9375 MHz,
-1 dBFS) on transistors at tt and at ss_hot, the slow corner where the sample lags most, after a
warm-up conversion, and runs the model on the same 32 samples with the parameters it measured in
the same run: once as it is, and once without its noise (comparator noise and kT/C at zero), as
the transistors are noiseless in a transient. The model samples on CLK's rise itself, while the
converter's TRST crosses VDD/2 0.21 ns later, so the model's sine is shifted by that lead. With
only 32 samples, the SNDRs are coarse estimates.

| figure | tt | ss_hot |
|---|---|---|
| SNDR on transistors, 32 samples | 61.49 dB | 65.79 dB |
| SNDR of the model, 32 samples | 58.68 dB | 58.75 dB |
| the sample's lag behind TRST_L (release_lag_ns) | 1.523 ns | 3.582 ns |
| top_lag_ns | 1.447 ns | 3.428 ns |
| codes that differ, the model as it is | 8 of 32 | 6 of 32 |
| codes that differ, the model without its noise | 7 of 32 | 1 of 32 |
| largest code difference, either | 1 LSB | 1 LSB |

Run: `make sine-transistor` at commit 74c2e34, with the comparator and both capacitor arrays
extracted (benches/records.toml, bench sine_transistor: `signoff sim benches/records.toml
sine_transistor --corner tt,ss_hot -j 2`, about 35 minutes). The same record at commit
cd10507, with the arrays still schematics with estimated wire loads, gave 5 of 32 codes apart
at tt and 2 of 32 at ss_hot without the noise (5 and 7 with it), and a lag of 1.490 and 3.514
ns. Each code that still differs without the noise differs by one LSB. At cd10507 they lay on
the sine's steepest samples with the sign of the slope, as a further lag of about 0.1 ns on
transistors would give; at 74c2e34 at tt they do not all follow that pattern (code 134 of
sample 27 is far from the steepest part), and their cause was not found.

With the earlier measurements of the lag the same sine gave more differences. top_lag taken
from the top plate's shift while tracking (1.59 ns at tt) left out the level shifter's and the
reset switch's turn-off delay, which grow at the slow corners: without its noise the model
differed from the transistors in about half the codes at ss_hot, each by 1 LSB, against about
a fifth at tt. A first release deck that read the sample from the tops following one plate
with SMP still high gave a lag of 1.351 ns at tt and 3.457 ns at ss_hot, and 10 and 6 of 32
codes apart without the noise (at commit 748612e); taking the sample as a conversion does,
SMP falling half a clock later and the plates driven to a code before the tops are read, adds
0.14 and 0.06 ns (Design failures).

## Linearity

`make linearity` runs the model on a slow ramp from 32 LSB below to 32 LSB above full scale,
256 conversions a code, one DC input a conversion, and takes the DNL and INL of codes 1 to 1022
from the number of conversions each code gets (INL by the endpoints). It does so at each corner
with every parameter measured, and in 30 fixed-seed mismatch samples at tt with what a sample
moves (offset, noise, weights and Cs). The table gives each corner and the sample with the
largest DNL.

| run | DNL max (LSB) | INL max (LSB) | missing codes |
|---|---|---|---|
| ff_hot, nominal | 0.125 | 0.082 | 0 |
| ss_cold, nominal | 0.078 | 0.071 | 0 |
| ss_hot, nominal | 0.094 | 0.088 | 0 |
| tt, nominal | 0.086 | 0.096 | 0 |
| tt_sample_5 (largest DNL of the samples) | 0.473 | 0.384 | 0 |

Run: `make linearity` at commit 3ec26e7 (benches/records.toml, bench linearity), about 25
minutes on four cores of a loaded machine. The nominal rows read about 0.1 LSB where the DAC
weights alone give under 0.05 LSB (dac_weights). The model's comparator noise, drawn afresh at
every conversion of the ramp, moves the transitions and is the likely cause, but a run without
it was not made. The
mismatch sample with the largest DNL, sample 5, is also the one with the largest DNL from the
DAC weights alone in the sign-off's dac_weights bench (0.49 LSB). A first run with a ramp of
4 LSB past each end and 64 conversions a code read two missing codes in sample 10, whose
comparator offset of -7.9 mV had pushed codes 1021 and 1022 off the end of the ramp.
