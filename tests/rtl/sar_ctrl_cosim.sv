`timescale 1ns / 1ps

// d_cosim top of sar_ctrl for ngspice, bits in the order of the a-device's node lists.
// ngspice's Icarus shim keeps 32 bits a port, so the outputs leave in two ports, which
// d_cosim joins into its one output vector. PDI and TRST cross inverted: d_cosim starts
// every output at zero, which the bridges then turn into the power-down state.
module sar_ctrl_cosim (
    input  logic [ 4:0] ctrl_in,    // CLK PD COMP RSTN CAL
    output logic [30:0] phase_out,  // ~PDI ~TRST SMP CLKC DP9..DP0 DN9..DN0 TRIM6..TRIM0
    output logic [10:0] data_out    // DOUT9..DOUT0 DRDY
);

  logic       pdi, trst, smp, clkc, drdy;
  logic [9:0] dp, dn, dout;
  logic [6:0] trim;

  sar_ctrl u_ctrl (
      .CLK (ctrl_in[4]),
      .PD  (ctrl_in[3]),
      .COMP(ctrl_in[2]),
      .RSTN(ctrl_in[1]),
      .CAL (ctrl_in[0]),
      .PDI (pdi),
      .TRST(trst),
      .SMP (smp),
      .CLKC(clkc),
      .DP  (dp),
      .DN  (dn),
      .TRIM(trim),
      .DOUT(dout),
      .DRDY(drdy)
  );

  assign phase_out = {~pdi, ~trst, smp, clkc, dp, dn, trim};
  assign data_out  = {dout, drdy};

endmodule
