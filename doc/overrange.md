# Inputs past full scale

The over-range record, outside CI: `make overrange` runs two benches of
benches/overrange.toml at every corner on transistors, `signoff sim benches/overrange.toml
overrange hold_leak --corner tt,ss_cold,ss_hot,ff_hot -j 2 --samples 0` (or one corner at
a time with `--corner CORNER -j 1`), and scripts/overrange.py writes this page from their
logs.

Netlists simulated: comparator, cdac_array extracted; lvlshift, bias, srlatch, cdac_drive, tg schematic.

Made at commit 1e18e69.

## The whole converter

benches/overrange.sp converts six groups of three inputs (tests/cases/overrange_inputs.sp):
an ordinary input at a code centre, one 5, 10 or 20 % past full scale on either side, and
an ordinary input. Each input arrives half a conversion after the sampling instant before
it, so an input past full scale takes one side below VSS and the other past VREF while
the ordinary input before it is still being converted (the conversion in progress). Each
code is judged against the ideal code of the input at its sampling instant, clamped to 0
and 1023. TOP and the bridge nodes are watched over every conversion after the first
sampling instant.

| corner | VDDA (V) | codes past full scale not clamped | conversion in progress, largest error (LSB) | conversion after, largest error (LSB) | TOP and bridge nodes, highest (V) | lowest (V) | past a rail (mV) | inputs, lowest (V) | highest (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 0 | 0 | 0 | 1.144 | -0.1105 | 110.5 | -0.174 | 1.167 |
| ss_cold | 1.08 | 0 | 0 | 0 | 1.155 | -0.07508 | 75.08 | -0.1448 | 1.143 |
| ss_hot | 1.08 | 0 | 0 | 0 | 1.188 | -0.02523 | 107.8 | -0.1423 | 1.139 |
| ff_hot | 1.32 | 0 | 1 | 0 | 1.137 | -0.1291 | 129.1 | -0.2012 | 1.198 |

Conversions whose code is not the ideal one:

- ff_hot, input 16 (in progress): ideal 896, code 897

## A held sample while an input is past a rail

benches/hold_leak.sp holds a full-scale sample with every sampled P plate on VREF and
every N plate on VSS, and steps INP to 0 V and then 50 and 100 mV below VSS (10 and 20 %
past full scale about the 0.5 V common mode) while INN steps to VREF and as far past it.
The shift of TOPP - TOPN is referred to the input in LSB (one LSB is 1/256 of TOPP's step
when DP9 falls).

| corner | one LSB at the tops (mV) | shift, 10 % past (LSB) | shift, 20 % past (LSB) | TOPP's shift, 20 % past (mV) | TOPN's shift, 20 % past (mV) |
|---|---|---|---|---|---|
| tt | 1.784 | -0.008633 | -0.05959 | -0.1099 | -0.0036 |
| ss_cold | 1.797 | -5.564e-05 | -0.0003338 | -0.0006 | 0 |
| ss_hot | 1.791 | -0.02143 | -0.1216 | -0.2234 | -0.0056 |
| ff_hot | 1.766 | -0.2391 | -1.203 | -2.176 | -0.0507 |
