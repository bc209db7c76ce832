# Range crossings

Each block's shortest bench was run once at the crossings that the specification's ranges
allow, outside CI, on the schematic with estimated wire loads, by `make crossings`
(scripts/crossings.py, which also wrote this page). The command of each run is given; every
run also takes `--out build/crossings/NAME`. A row that reads 'did not run' failed to
simulate, and its log is build/crossings/NAME.log.

Made at commit 84d8f8d.

| bench | crossing | figure | limit | result | status | command |
|---|---|---|---|---|---|---|
| comp_delay | ss, 1.32 V, -40 C | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.5427 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ss_cold --at vdd=1.32` |
| comp_delay | ff, 1.08 V, 85 C | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.6321 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ff_hot --at vdd=1.08` |
| comp_delay | ff, 1.32 V, -40 C | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.3012 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ff_hot --at temp=-40` |
| comp_delay | ss devices, bcs passives, 1.08 V, -40 C | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 1.8763 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ss_bcs` |
| comp_delay | ff devices, wcs passives, 1.32 V, 85 C | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.3931 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ff_wcs` |
| bias_settle | ss, 1.32 V, -40 C | PD release to VCMT and VBN within 1 mV of their final values | at most 300 ns | 162.6 ns | met on the schematic | `signoff sim benches/crossings.toml bias_settle --corner ss_cold --at vdd=1.32` |
| bias_settle | ff, 1.08 V, 85 C | PD release to VCMT and VBN within 1 mV of their final values | at most 300 ns | 165.1 ns | met on the schematic | `signoff sim benches/crossings.toml bias_settle --corner ff_hot --at vdd=1.08` |
| bias_settle | ff, 1.32 V, -40 C | PD release to VCMT and VBN within 1 mV of their final values | at most 300 ns | 122.29 ns | met on the schematic | `signoff sim benches/crossings.toml bias_settle --corner ff_hot --at temp=-40` |
| bias_settle | ss devices, bcs passives, 1.08 V, -40 C | PD release to VCMT and VBN within 1 mV of their final values | at most 300 ns | 164.05 ns | met on the schematic | `signoff sim benches/crossings.toml bias_settle --corner ss_bcs` |
| bias_settle | ff devices, wcs passives, 1.32 V, 85 C | PD release to VCMT and VBN within 1 mV of their final values | at most 300 ns | 170.23 ns | met on the schematic | `signoff sim benches/crossings.toml bias_settle --corner ff_wcs` |
| alpha | ss, 1.32 V, -40 C | top-plate attenuation of the DAC with the comparator's input load | at least 0.85 | 0.91453 | met on the schematic | `signoff sim benches/crossings.toml alpha --corner ss_cold --at vdd=1.32` |
| alpha | ff, 1.08 V, 85 C | top-plate attenuation of the DAC with the comparator's input load | at least 0.85 | 0.8834 | met on the schematic | `signoff sim benches/crossings.toml alpha --corner ff_hot --at vdd=1.08` |
| alpha | ff, 1.32 V, -40 C | top-plate attenuation of the DAC with the comparator's input load | at least 0.85 | 0.90309 | met on the schematic | `signoff sim benches/crossings.toml alpha --corner ff_hot --at temp=-40` |
| alpha | ss devices, bcs passives, 1.08 V, -40 C | top-plate attenuation of the DAC with the comparator's input load | at least 0.85 | 0.88959 | met on the schematic | `signoff sim benches/crossings.toml alpha --corner ss_bcs` |
| alpha | ff devices, wcs passives, 1.32 V, 85 C | top-plate attenuation of the DAC with the comparator's input load | at least 0.85 | 0.90983 | met on the schematic | `signoff sim benches/crossings.toml alpha --corner ff_wcs` |
| sampling | ss, 1.32 V, -40 C | largest sampling time constant over input levels 0.05 to 0.95 V | at most 2 ns | 0.10633 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_cold --at vdd=1.32` |
| sampling | ss, 1.32 V, -40 C | spread of the sampling time constant over input level | at most 0.3 ns | 0.080578 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_cold --at vdd=1.32` |
| sampling | ss, 1.32 V, -40 C | tracking error at -1 dBFS, 0.97 MHz, estimated from the measured time constants | at most 0.25 LSB | 0.030685 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_cold --at vdd=1.32` |
| sampling | ss, 1.32 V, -40 C | drift of a floating TOP over one conversion, referred to the input | at most 0.25 LSB | 0.00061648 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_cold --at vdd=1.32` |
| sampling | ff, 1.08 V, 85 C | largest sampling time constant over input levels 0.05 to 0.95 V | at most 2 ns | 0.095425 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at vdd=1.08` |
| sampling | ff, 1.08 V, 85 C | spread of the sampling time constant over input level | at most 0.3 ns | 0.055163 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at vdd=1.08` |
| sampling | ff, 1.08 V, 85 C | tracking error at -1 dBFS, 0.97 MHz, estimated from the measured time constants | at most 0.25 LSB | 0.04266 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at vdd=1.08` |
| sampling | ff, 1.08 V, 85 C | drift of a floating TOP over one conversion, referred to the input | at most 0.25 LSB | 0.23473 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at vdd=1.08` |
| sampling | ff, 1.32 V, -40 C | largest sampling time constant over input levels 0.05 to 0.95 V | at most 2 ns | 0.057597 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at temp=-40` |
| sampling | ff, 1.32 V, -40 C | spread of the sampling time constant over input level | at most 0.3 ns | 0.035959 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at temp=-40` |
| sampling | ff, 1.32 V, -40 C | tracking error at -1 dBFS, 0.97 MHz, estimated from the measured time constants | at most 0.25 LSB | 0.0020577 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at temp=-40` |
| sampling | ff, 1.32 V, -40 C | drift of a floating TOP over one conversion, referred to the input | at most 0.25 LSB | 0.010493 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_hot --at temp=-40` |
| sampling | ss devices, bcs passives, 1.08 V, -40 C | largest sampling time constant over input levels 0.05 to 0.95 V | at most 2 ns | 0.23418 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_bcs` |
| sampling | ss devices, bcs passives, 1.08 V, -40 C | spread of the sampling time constant over input level | at most 0.3 ns | 0.20987 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_bcs` |
| sampling | ss devices, bcs passives, 1.08 V, -40 C | tracking error at -1 dBFS, 0.97 MHz, estimated from the measured time constants | at most 0.25 LSB | 0.10076 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_bcs` |
| sampling | ss devices, bcs passives, 1.08 V, -40 C | drift of a floating TOP over one conversion, referred to the input | at most 0.25 LSB | 0.0011571 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ss_bcs` |
| sampling | ff devices, wcs passives, 1.32 V, 85 C | largest sampling time constant over input levels 0.05 to 0.95 V | at most 2 ns | 0.075019 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_wcs` |
| sampling | ff devices, wcs passives, 1.32 V, 85 C | spread of the sampling time constant over input level | at most 0.3 ns | 0.034494 ns | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_wcs` |
| sampling | ff devices, wcs passives, 1.32 V, 85 C | tracking error at -1 dBFS, 0.97 MHz, estimated from the measured time constants | at most 0.25 LSB | 0.0157 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_wcs` |
| sampling | ff devices, wcs passives, 1.32 V, 85 C | drift of a floating TOP over one conversion, referred to the input | at most 0.25 LSB | 0.14245 LSB | met on the schematic | `signoff sim benches/crossings.toml sampling --corner ff_wcs` |
| decision_hold | ss, 1.32 V, -40 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ss_cold --at vdd=1.32` |
| decision_hold | ff, 1.08 V, 85 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ff_hot --at vdd=1.08` |
| decision_hold | ff, 1.32 V, -40 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ff_hot --at temp=-40` |
| decision_hold | ss devices, bcs passives, 1.08 V, -40 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ss_bcs` |
| decision_hold | ff devices, wcs passives, 1.32 V, 85 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ff_wcs` |
| decision_hold | ss, VDDA 1.08 V, VDD 1.32 V, -40 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ss_cold --at vddl=1.32` |
| decision_hold | ff, VDDA 1.32 V, VDD 1.08 V, 85 C | COMP keeps each decision through the comparator's reset until the next decision | at most 0 | 0 | met on the schematic | `signoff sim benches/crossings.toml decision_hold --corner ff_hot --at vddl=1.08` |
| power_down | ff, VDDA 1.32 V, VDD 1.08 V, 85 C | power-down current, analog supply plus reference, on transistors | at most 1 uA | 0.20745 uA | met on the schematic | `signoff sim benches/crossings.toml power_down --corner ff_hot --at vddl=1.08` |
| power_down | ff, VDDA 1.08 V, VDD 1.32 V, 85 C | power-down current, analog supply plus reference, on transistors | at most 1 uA | 0.16928 uA | met on the schematic | `signoff sim benches/crossings.toml power_down --corner ff_hot --at vdd=1.08 --at vddl=1.32` |
| convert | ss_cold, input common mode 0.45 V | whole converter on transistors at every corner: largest code error on DC inputs across full scale | at most 2 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ss_cold --at vcm=0.45` |
| convert | ss_cold, input common mode 0.45 V | how far TOP or a bridge node goes past VSS or VDDA over the conversions | at most 100 mV | 26.36 mV | met on the schematic | `signoff sim benches/crossings.toml convert --corner ss_cold --at vcm=0.45` |
| convert | ss_cold, input common mode 0.45 V | largest code error on inputs half an LSB either side of the 256 and 768 transitions | at most 1 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ss_cold --at vcm=0.45` |
| convert | ss_cold, input common mode 0.55 V | whole converter on transistors at every corner: largest code error on DC inputs across full scale | at most 2 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ss_cold --at vcm=0.55` |
| convert | ss_cold, input common mode 0.55 V | how far TOP or a bridge node goes past VSS or VDDA over the conversions | at most 100 mV | 19.931 mV | met on the schematic | `signoff sim benches/crossings.toml convert --corner ss_cold --at vcm=0.55` |
| convert | ss_cold, input common mode 0.55 V | largest code error on inputs half an LSB either side of the 256 and 768 transitions | at most 1 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ss_cold --at vcm=0.55` |
| convert | ff_hot, input common mode 0.45 V | whole converter on transistors at every corner: largest code error on DC inputs across full scale | at most 2 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ff_hot --at vcm=0.45` |
| convert | ff_hot, input common mode 0.45 V | how far TOP or a bridge node goes past VSS or VDDA over the conversions | at most 100 mV | 19.217 mV | met on the schematic | `signoff sim benches/crossings.toml convert --corner ff_hot --at vcm=0.45` |
| convert | ff_hot, input common mode 0.45 V | largest code error on inputs half an LSB either side of the 256 and 768 transitions | at most 1 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ff_hot --at vcm=0.45` |
| convert | ff_hot, input common mode 0.55 V | whole converter on transistors at every corner: largest code error on DC inputs across full scale | at most 2 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ff_hot --at vcm=0.55` |
| convert | ff_hot, input common mode 0.55 V | how far TOP or a bridge node goes past VSS or VDDA over the conversions | at most 100 mV | 74.962 mV | met on the schematic | `signoff sim benches/crossings.toml convert --corner ff_hot --at vcm=0.55` |
| convert | ff_hot, input common mode 0.55 V | largest code error on inputs half an LSB either side of the 256 and 768 transitions | at most 1 LSB | 0 LSB | met on the schematic | `signoff sim benches/crossings.toml convert --corner ff_hot --at vcm=0.55` |
| comp_delay | tt, input common mode 0.45 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.6 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner tt --at vcm=0.45` |
| comp_delay | tt, input common mode 0.55 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.5916 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner tt --at vcm=0.55` |
| comp_delay | ss_cold, input common mode 0.45 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 1.9203 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ss_cold --at vcm=0.45` |
| comp_delay | ss_cold, input common mode 0.55 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 1.8327 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ss_cold --at vcm=0.55` |
| comp_delay | ss_hot, input common mode 0.45 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 1.4214 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ss_hot --at vcm=0.45` |
| comp_delay | ss_hot, input common mode 0.55 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 1.3782 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ss_hot --at vcm=0.55` |
| comp_delay | ff_hot, input common mode 0.45 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.3947 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ff_hot --at vcm=0.45` |
| comp_delay | ff_hot, input common mode 0.55 V | comparator decision delay at 1 mV overdrive, extracted core | at most 12 ns | 0.3915 ns | met on the schematic | `signoff sim benches/crossings.toml comp_delay --corner ff_hot --at vcm=0.55` |

41 runs; 0 figures missed or did not run.

The figures closest to their limits:

- alpha at ff, 1.08 V, 85 C: top-plate attenuation of the DAC with the comparator's input load, at 96 % of its limit.
- alpha at ss devices, bcs passives, 1.08 V, -40 C: top-plate attenuation of the DAC with the comparator's input load, at 96 % of its limit.
- alpha at ff, 1.32 V, -40 C: top-plate attenuation of the DAC with the comparator's input load, at 94 % of its limit.

## The input common mode again, with the arrays drawn and the trim in place

The four runs of the input common mode's limits were run again, outside CI, with both
capacitor arrays drawn and extracted and the comparator drawn with its offset trim at mid-code
(`python3 scripts/crossings.py run 2 convert` at commit 6b9963e, the comparator's layout as at
44a3155, whose trim units were still spread in common centroid with drain trunks; Offset trim in
Design failures). The commands are those in the table above. No calibration is run, so the
comparator's offset at mid-code stays in the codes.

| crossing | figure | limit | schematic, 84d8f8d | drawn, 6b9963e | status |
|---|---|---|---|---|---|
| ss_cold, 0.45 V | largest code error on DC inputs | at most 2 LSB | 0 LSB | 0 LSB | met |
| ss_cold, 0.45 V | TOP or bridge node past a rail | at most 100 mV | 26.36 mV | 27.57 mV | met |
| ss_cold, 0.45 V | code error beside the 256 and 768 transitions | at most 1 LSB | 0 LSB | 0 LSB | met |
| ss_cold, 0.55 V | largest code error on DC inputs | at most 2 LSB | 0 LSB | 0 LSB | met |
| ss_cold, 0.55 V | TOP or bridge node past a rail | at most 100 mV | 19.93 mV | 28.03 mV | met |
| ss_cold, 0.55 V | code error beside the 256 and 768 transitions | at most 1 LSB | 0 LSB | 0 LSB | met |
| ff_hot, 0.45 V | largest code error on DC inputs | at most 2 LSB | 0 LSB | 1 LSB | met |
| ff_hot, 0.45 V | TOP or bridge node past a rail | at most 100 mV | 19.22 mV | 21.51 mV | met |
| ff_hot, 0.45 V | code error beside the 256 and 768 transitions | at most 1 LSB | 0 LSB | 0 LSB | met |
| ff_hot, 0.55 V | largest code error on DC inputs | at most 2 LSB | 0 LSB | 1 LSB | met |
| ff_hot, 0.55 V | TOP or bridge node past a rail | at most 100 mV | 74.96 mV | 83.12 mV | met |
| ff_hot, 0.55 V | code error beside the 256 and 768 transitions | at most 1 LSB | 0 LSB | 0 LSB | met |

The bridge node's excursion at ff_hot and 0.55 V grew from 75.0 to 83.1 mV with the drawn
arrays, and it is the figure closest to its limit, at 83 %. The three codes one LSB low at
ff_hot (2 read as 1 at 0.45 V, 128 and 640 read as 127 and 639 at 0.55 V) sit at code centres,
so the transfer curve moved by at least half an LSB there: the uncalibrated comparator's offset
at mid-code together with the top plates' common mode 45 mV off VCMT. They are within the
every-corner row's 2 LSB, and no case missed.
