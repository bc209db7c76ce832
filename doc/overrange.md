# Inputs past full scale

The over-range record, outside CI: `make overrange` runs two benches of
benches/overrange.toml at every corner on transistors (the comparator extracted, every
other block its schematic), `signoff sim benches/overrange.toml overrange hold_leak
--corner tt,ss_cold,ss_hot,ff_hot -j 2 --samples 0` (or one corner at a time with
`--corner CORNER -j 1`), and scripts/overrange.py writes this page from their logs.

Made at commit 69b680d.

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
| tt | 1.2 | 0 | 0 | 0 | 1.14 | -0.09955 | 99.55 | -0.1737 | 1.167 |
| ss_cold | 1.08 | 0 | 0 | 0 | 1.151 | -0.06577 | 71.5 | -0.1447 | 1.143 |
| ss_hot | 1.08 | 0 | 0 | 0 | 1.185 | -0.01936 | 105.3 | -0.1421 | 1.139 |
| ff_hot | 1.32 | 0 | 1 | 0 | 1.133 | -0.1194 | 119.4 | -0.2004 | 1.197 |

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
| tt | 1.773 | -0.008573 | -0.0595 | -0.1094 | -0.0039 |
| ss_cold | 1.788 | 0 | -0.0002237 | -0.0006 | -0.0002 |
| ss_hot | 1.782 | -0.02138 | -0.1216 | -0.2221 | -0.0055 |
| ff_hot | 1.754 | -0.2389 | -1.202 | -2.161 | -0.0525 |
