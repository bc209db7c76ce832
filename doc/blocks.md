# Blocks, ports and budgets

The analog half of bansar is one parent cell, `bansar_analog`, built from six leaf cells. Each
leaf is one hand-written subcircuit in spice/, and only the leaves are listed to sign-off. The
comparator is the drawn core (Comparator layout). Everything else is judged as schematic with
estimated wire loads. Signals are active high and swing from VSS to the supply named beside them.

## Leaf cells

| cell | ports | what it does |
|---|---|---|
| comparator | INP INN CLKC OUTP OUTN VBN PDI VDDA VSS | preamplifier, clocked latch and inverter buffer. OUTP and OUTN are low while CLKC is low (reset), and OUTP rises when INP is above INN |
| srlatch | S R Q QB VDDA VSS | NOR set-reset latch. S takes OUTP and R takes OUTN. Both are low while the comparator resets, so Q keeps the last decision until the next one (Q = 1: INP was above INN) |
| bias | IREF PDI VBN VCMT VDDA VSS | mirrors of the 10 uA reference current. VBN is the preamplifier's tail gate line and VCMT the top-plate common mode |
| cdac | TOP VIN VCMT SMP TRST D9..D0 VREF VDDA VSS | one DAC side with its sampling switches, resets and VREF drivers (DAC and sampling switches) |
| tg | A B EN ENB VDDA VSS | transmission gate of the sampling switches, sized by instance parameters |
| lvlshift | A Y VDDI VDDO VSS | Y follows A, from the VDDI level to the VDDO level. It draws no static current in either state and no PMOS is driven from the other supply, so VDDI and VDDO may differ anywhere in 1.08 to 1.32 V. Instance parameters size the output inverter for its load |

## The parent cell

`bansar_analog` joins both DAC sides, the comparator, its decision latch, the bias and the level
shifters. Its ports are the analog pins, the supplies, the control phases from the logic at the
VDD level and the decision back to it.

| port | meaning |
|---|---|
| INP, INN | differential input |
| VREF, IREF | DAC reference and reference current |
| VDDA_BIAS, VDDA_CMP, VDDA_DAC, VDDA_LS | the analog supply, split so that each block's share can be measured: bias, comparator with its decision latch, DAC, level shifters. The level above joins them |
| VDD, VSS | logic supply and the one ground |
| PDI_L, TRST_L, SMP_L, CLKC_L | control phases at the VDD level |
| DP9_L..DP0_L, DN9_L..DN0_L | trial bits of each side at the VDD level |
| COMP_L | the decision at the VDD level |

The logic drives every phase from time zero, so each one has a defined level in power-down.

## Budgets

| block | quantity | target |
|---|---|---|
| comparator | decision delay at 1 mV | 6 ns (the specification's limit is 12 ns) |
| comparator | offset sigma, untrimmed | 3 mV (limit 5 mV) |
| comparator | noise, estimate | 0.45 mV rms (limit 0.8 mV) |
| comparator | preamplifier current | 200 uA at most |
| bias | bias and VCMT current at tt | 30 uA at most |
| bias | VCMT and VBN within 1 mV after PD release | 300 ns |
| cdac | top-plate attenuation alpha | 0.85 at least |
| cdac | driver time constant | 2 ns at most |
| cdac | TOP droop over a conversion | 0.25 LSB at most |
| cdac | power-down current from VREF | 0.1 uA at most |
| tg | sampling time constant at ss_cold, 0 to 1 V | 2 ns at most, spread 0.3 ns at most |
| lvlshift | power-down leakage at ff_hot | about 1 to 3 nA an instance, about 25 instances |
