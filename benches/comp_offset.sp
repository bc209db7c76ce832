* comp_offset: comparator input offset of one mismatch sample, by bisection on the decision

.include spice/comparator.sp
.include spice/bias.sp
.include spice/srlatch.sp

.options method=gear reltol=1e-4

* supplies and reference current
VDDC vddc 0 {vdd}
VDDB vddb 0 {vdd}
VIREFSUP irefsup 0 {vdd + 0.0}
IIREF irefsup iref {10u + 0}
VPD pdsrc 0 {0 + 0}
RPD pdsrc pdi 100

* bias and common mode
XBIAS iref pdi vbn vcmt vddb 0 bias

* CLKC at 26 MHz, 100 ps edges, 100 ohm source; rises at 1 ns and 39.46 ns
VCLK clksrc 0 PULSE(0 {vdd} 1n 100p 100p 19.13n 38.46n)
RCLK clksrc clkc 100

* DAC tops: 1 kohm and 0.5 pF a side, INP - INN = v(vos) about VCMT; the search alters VVOS
VVOS vos 0 {0 + 0}
BSRCP srcp 0 V = v(vcmt) + 0.5*v(vos)
BSRCN srcn 0 V = v(vcmt) - 0.5*v(vos)
RSP srcp inp 1k
RSN srcn inn 1k
CTP inp 0 0.5p
CTN inn 0 0.5p

* comparator and its decision latch
* trim at mid-code (64)
XCMP inp inn clkc outp outn vbn pdi vddc 0 0 0 0 0 0 vddc 0 comparator
XSR outp outn q qb vddc 0 srlatch

.save v(vddc) v(outp) v(outn)

.control
set num_threads=1

* offset: a bracket from first decisions, then bisection on second decisions
source benches/lib/offset_search.ctl
if ok = 0
  quit 1
end
echo "offset_mv = $&offset"
echo "offset_bracket_uv = $&bracket"
quit 0
.endc
.end
