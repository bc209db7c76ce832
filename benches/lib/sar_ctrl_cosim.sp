* sar_ctrl_cosim: the conversion control's RTL (rtl/sar_ctrl.sv) in Icarus through d_cosim
* Needs `make cosim` (build/cosim/sar_ctrl.vvp). Bench use only, never inside spice/.
* logic supply level, VDD; a bench may set it apart from the analog supply
.param vddl = {vdd}

.subckt sar_ctrl_cosim CLK PD COMP RSTN CAL PDI TRST SMP CLKC
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DRDY VDD VSS

* input load, estimated flip-flop pin and wire
CCLK CLK VSS 5f
CPD PD VSS 5f
CCOMP COMP VSS 5f
CRSTN RSTN VSS 5f
CCAL CAL VSS 5f

* inputs, one threshold at VDD/2 so that no edge passes through unknown
AIN [%vd(CLK VSS) %vd(PD VSS) %vd(COMP VSS) %vd(RSTN VSS) %vd(CAL VSS)]
+ [clk_d pd_d comp_d rstn_d cal_d] sar_ctrl_in
.model sar_ctrl_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)

* logic: one input vector, one output vector (two ports on the Verilog side)
ACTRL [clk_d pd_d comp_d rstn_d cal_d]
+ [pdi_n_d trst_n_d smp_d clkc_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d] sar_ctrl_rtl
.model sar_ctrl_rtl d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/sar_ctrl.vvp"]

* outputs, VSS to VDD with 150 ps edges
* PDI and TRST come inverted and are hung below VDD, so that d_cosim's all-zero start is the
* power-down state. A dac_bridge with out_low above out_high steps without its ramp.
AINV [pdi_n_d trst_n_d] [%vd(VDD PDI) %vd(VDD TRST)] sar_ctrl_out
AOUT [smp_d clkc_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d drdy_d]
+ [%vd(SMP VSS) %vd(CLKC VSS) %vd(DP9 VSS) %vd(DP8 VSS) %vd(DP7 VSS) %vd(DP6 VSS) %vd(DP5 VSS) %vd(DP4 VSS) %vd(DP3 VSS) %vd(DP2 VSS) %vd(DP1 VSS) %vd(DP0 VSS)
+ %vd(DN9 VSS) %vd(DN8 VSS) %vd(DN7 VSS) %vd(DN6 VSS) %vd(DN5 VSS) %vd(DN4 VSS) %vd(DN3 VSS) %vd(DN2 VSS) %vd(DN1 VSS) %vd(DN0 VSS)
+ %vd(TRIM6 VSS) %vd(TRIM5 VSS) %vd(TRIM4 VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS)
+ %vd(DOUT9 VSS) %vd(DOUT8 VSS) %vd(DOUT7 VSS) %vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS) %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS) %vd(DOUT0 VSS) %vd(DRDY VSS)] sar_ctrl_out
.model sar_ctrl_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f
+ t_rise=150p t_fall=150p)
.ends sar_ctrl_cosim
