* bansar_analog: the analog half of bansar

* The leaf cells are not included here. Each deck includes them, so that sign-off can put the
* extracted comparator in place of the schematic one.

.subckt bansar_analog INP INN VREF IREF VDDA_BIAS VDDA_CMP VDDA_DAC VDDA_LS VDD VSS
+ PDI_L TRST_L SMP_L CLKC_L
+ DP9_L DP8_L DP7_L DP6_L DP5_L DP4_L DP3_L DP2_L DP1_L DP0_L
+ DN9_L DN8_L DN7_L DN6_L DN5_L DN4_L DN3_L DN2_L DN1_L DN0_L
+ TRIM6_L TRIM5_L TRIM4_L TRIM3_L TRIM2_L TRIM1_L TRIM0_L
+ COMP_L

* phase level shifters
XLPDI PDI_L PDI VDD VDDA_LS VSS lvlshift
XLTRST TRST_L TRST VDD VDDA_LS VSS lvlshift wn=1u wp=2u
XLSMP SMP_L SMP VDD VDDA_LS VSS lvlshift wn=2u wp=4u
XLCLKC CLKC_L CLKC VDD VDDA_LS VSS lvlshift wn=2u wp=4u

* trial bits, P side
XLDP9 DP9_L DP9 VDD VDDA_LS VSS lvlshift
XLDP8 DP8_L DP8 VDD VDDA_LS VSS lvlshift
XLDP7 DP7_L DP7 VDD VDDA_LS VSS lvlshift
XLDP6 DP6_L DP6 VDD VDDA_LS VSS lvlshift
XLDP5 DP5_L DP5 VDD VDDA_LS VSS lvlshift
XLDP4 DP4_L DP4 VDD VDDA_LS VSS lvlshift
XLDP3 DP3_L DP3 VDD VDDA_LS VSS lvlshift
XLDP2 DP2_L DP2 VDD VDDA_LS VSS lvlshift
XLDP1 DP1_L DP1 VDD VDDA_LS VSS lvlshift
XLDP0 DP0_L DP0 VDD VDDA_LS VSS lvlshift

* trial bits, N side
XLDN9 DN9_L DN9 VDD VDDA_LS VSS lvlshift
XLDN8 DN8_L DN8 VDD VDDA_LS VSS lvlshift
XLDN7 DN7_L DN7 VDD VDDA_LS VSS lvlshift
XLDN6 DN6_L DN6 VDD VDDA_LS VSS lvlshift
XLDN5 DN5_L DN5 VDD VDDA_LS VSS lvlshift
XLDN4 DN4_L DN4 VDD VDDA_LS VSS lvlshift
XLDN3 DN3_L DN3 VDD VDDA_LS VSS lvlshift
XLDN2 DN2_L DN2 VDD VDDA_LS VSS lvlshift
XLDN1 DN1_L DN1 VDD VDDA_LS VSS lvlshift
XLDN0 DN0_L DN0 VDD VDDA_LS VSS lvlshift

* offset trim bits
XLT6 TRIM6_L TRIM6 VDD VDDA_LS VSS lvlshift
XLT5 TRIM5_L TRIM5 VDD VDDA_LS VSS lvlshift
XLT4 TRIM4_L TRIM4 VDD VDDA_LS VSS lvlshift
XLT3 TRIM3_L TRIM3 VDD VDDA_LS VSS lvlshift
XLT2 TRIM2_L TRIM2 VDD VDDA_LS VSS lvlshift
XLT1 TRIM1_L TRIM1 VDD VDDA_LS VSS lvlshift
XLT0 TRIM0_L TRIM0 VDD VDDA_LS VSS lvlshift

* bias and common mode
XBIAS IREF PDI VBN VCMT VDDA_BIAS VSS bias

* DAC sides
XDACP TOPP INP VCMT SMP TRST DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VREF VDDA_DAC VSS cdac
XDACN TOPN INN VCMT SMP TRST DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VDDA_DAC VSS cdac

* comparator and decision hold
XCMP TOPP TOPN CLKC OUTP OUTN VBN PDI TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA_CMP VSS comparator
XHOLD OUTP OUTN COMP COMPB VDDA_CMP VSS srlatch

* decision back to the logic level
XLCOMP COMP COMP_L VDDA_CMP VDD VSS lvlshift
.ends bansar_analog
