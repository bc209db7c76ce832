* converter: the whole macro for transistor benches, the analog half with the conversion
* control running in Icarus through d_cosim. Benches add supplies, sources and loads.
* Ports: CLK PD RSTN CAL INP INN VREF IREF VDDA_BIAS VDDA_CMP VDDA_DAC VDDA_LS VDD VSS DOUT9..DOUT0 DRDY
.include spice/bansar_analog.sp
.include spice/cdac.sp
.include benches/lib/sar_ctrl_cosim.sp

.subckt converter CLK PD RSTN CAL INP INN VREF IREF VDDA_BIAS VDDA_CMP VDDA_DAC VDDA_LS VDD VSS
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

XCTL CLK PD COMP_L RSTN CAL PDI_L TRST_L SMP_L CLKC_L
+ DP9_L DP8_L DP7_L DP6_L DP5_L DP4_L DP3_L DP2_L DP1_L DP0_L
+ DN9_L DN8_L DN7_L DN6_L DN5_L DN4_L DN3_L DN2_L DN1_L DN0_L
+ TRIM6_L TRIM5_L TRIM4_L TRIM3_L TRIM2_L TRIM1_L TRIM0_L
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY VDD VSS sar_ctrl_cosim

XANA INP INN VREF IREF VDDA_BIAS VDDA_CMP VDDA_DAC VDDA_LS VDD VSS PDI_L TRST_L SMP_L CLKC_L
+ DP9_L DP8_L DP7_L DP6_L DP5_L DP4_L DP3_L DP2_L DP1_L DP0_L
+ DN9_L DN8_L DN7_L DN6_L DN5_L DN4_L DN3_L DN2_L DN1_L DN0_L
+ TRIM6_L TRIM5_L TRIM4_L TRIM3_L TRIM2_L TRIM1_L TRIM0_L
+ COMP_L bansar_analog
.ends converter
