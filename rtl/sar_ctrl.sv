`timescale 1ns / 1ps

// Conversion control of the SAR converter. A conversion takes 13 CLK cycles: the inputs are
// tracked from the fall of cycle 12 to the rise of cycle 2, where TRST falls (the sampling
// instant), and bits 9 to 0 are decided at the falls of cycles 3 to 12 from COMP, which holds
// the decision the comparator took at the rise of CLKC. PD forces the power-down state at once,
// with or without a clock; after its release through a two-flop synchroniser the control tracks
// for NWAIT cycles while the bias settles, then converts.

module sar_ctrl #(
    parameter int NWAIT = 8
) (
    input  logic       CLK,
    input  logic       PD,
    input  logic       COMP,
    output logic       PDI,
    output logic       TRST,
    output logic       SMP,
    output logic       CLKC,
    output logic [9:0] DP,
    output logic [9:0] DN,
    output logic [9:0] DOUT,
    output logic       DRDY
);

  localparam logic [3:0] LAST = 4'd12;
  localparam logic [9:0] MSB_PLATES = 10'b11_1110_0000;
  localparam logic [3:0] WAIT_END = 4'(NWAIT - 1);

  if (NWAIT < 1 || NWAIT > 10) begin : bad_nwait
    $error("sar_ctrl: NWAIT must lie in 1..10");
  end

  // power-down synchroniser
  logic [1:0] pd_sync;

  always_ff @(posedge CLK or posedge PD)
    if (PD) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};

  // PD is ORed in so that the outputs take the power-down state even before the
  // asynchronous set has acted (time zero of a simulation, a stopped clock).
  assign PDI = PD | pd_sync[1];

  // rise domain: cycle count, wake-up wait, sampling and DRDY
  logic [3:0] cycle;
  logic       waking;
  logic [3:0] wait_count;
  logic       sampled;  // high from the rise of cycle 2 to the rise of cycle 12
  logic       ready;

  always_ff @(posedge CLK or posedge PDI)
    if (PDI) begin
      cycle      <= 4'd1;
      waking     <= 1'b1;
      wait_count <= 4'd0;
      sampled    <= 1'b0;
      ready      <= 1'b0;
    end else if (waking) begin
      if (wait_count == WAIT_END) begin
        waking  <= 1'b0;
        cycle   <= 4'd2;
        sampled <= 1'b1;
      end else begin
        wait_count <= wait_count + 4'd1;
      end
    end else begin
      cycle   <= (cycle == LAST) ? 4'd0 : cycle + 4'd1;
      sampled <= (cycle >= 4'd1) && (cycle <= 4'd10);
      // PDI restarts the count, so a cut conversion never reaches cycle 12
      ready   <= (cycle == LAST);
    end

  // fall domain: trials, decisions and the result
  logic       tracking;
  logic       converting;
  logic [9:0] trial;
  logic [9:0] trial_n;
  logic [9:0] result;
  logic [9:0] bit_mask;
  logic [9:0] decided;
  logic [9:0] next_trial;

  assign bit_mask   = 10'b1 << (LAST - cycle);
  assign decided    = COMP ? (trial & ~bit_mask) : trial;
  assign next_trial = decided | (bit_mask >> 1);

  always_ff @(negedge CLK or posedge PDI)
    if (PDI) begin
      tracking   <= 1'b1;
      converting <= 1'b0;
      trial      <= 10'd0;
      trial_n    <= 10'd0;
      result     <= 10'd0;
    end else if (!converting && cycle == 4'd2) begin
      tracking   <= 1'b0;
      converting <= 1'b1;
      trial      <= 10'b10_0000_0000;
      trial_n    <= 10'b01_1111_1111;
    end else if (converting && cycle == LAST) begin
      // The LSB plates drop to VSS now, while the bridge node still floats at the level
      // they raised it to. The MSB plates keep the final code for one more cycle, so that
      // SMP has tri-stated their drivers before the bits change; the sampling switches
      // take them from a level whose weighted sum already matches the input.
      tracking   <= 1'b1;
      converting <= 1'b0;
      trial      <= decided & MSB_PLATES;
      trial_n    <= ~decided & MSB_PLATES;
      result     <= decided;
    end else if (converting) begin
      trial   <= next_trial;
      trial_n <= ~next_trial;
    end else begin
      trial   <= 10'd0;
      trial_n <= 10'd0;
    end

  // outputs, forced to the power-down state by PDI
  // converting changes only just after CLK falls, so CLKC cannot glitch. TRST falls with
  // sampled at the rise of cycle 2 and rises with tracking at the fall of cycle 12.
  assign CLKC = CLK & converting & ~PDI;
  assign SMP  = tracking & ~PDI;
  assign TRST = PDI | (tracking & ~sampled);
  assign DP   = trial & {10{~PDI}};
  assign DN   = trial_n & {10{~PDI}};
  assign DOUT = result & {10{~PDI}};
  assign DRDY = ready & ~PDI;

endmodule
