* testbench: supplies, reference, ammeters and loads around the whole converter. A bench that
* includes it drives the nodes clk_src, pd_src, cal_src, inp_src and inn_src, and reads dout9..dout0,
* drdy. RSTN is held low for the first 2 ns, the power-up sequence with PD high.
.include benches/lib/converter.sp

* supplies: one VDDA source, a zero-volt ammeter for each block's pin
VVDDA vdda 0 {vdd}
VMBIAS vdda vdda_bias 0
VMCMP vdda vdda_cmp 0
VMDAC vdda vdda_dac 0
VMLS vdda vdda_ls 0

* reference: a bench source with a stiff decoupled output
VVREF vref_src 0 {vref}
RVREF vref_src vref 2
CVREF vref 0 100p

* reference current, sunk by the macro from its own bench supply
VIREFSUP irefsup 0 {1.2 + 0}
IIREF irefsup iref 10u

* clock, power-down and inputs through real source impedances
RCLK clk_src clk 50
CCLK clk 0 20f
RPD pd_src pd 50
CPD pd 0 20f
VRSTN rstn_src 0 pwl(0 0 2n 0 2.1n {vddl})
RRSTN rstn_src rstn 50
CRSTN rstn 0 20f
RCAL cal_src cal 50
CCAL cal 0 20f
RINP inp_src inp 100
RINN inn_src inn 100

XDUT clk pd rstn cal inp inn vref iref vdda_bias vdda_cmp vdda_dac vdda_ls vdd_l 0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy converter

* outputs: the next logic's input pins
CD9 dout9 0 10f
CD8 dout8 0 10f
CD7 dout7 0 10f
CD6 dout6 0 10f
CD5 dout5 0 10f
CD4 dout4 0 10f
CD3 dout3 0 10f
CD2 dout2 0 10f
CD1 dout1 0 10f
CD0 dout0 0 10f
CDR drdy 0 10f
