`timescale 1ns / 1ps

// Conversion control of the SAR converter. A conversion takes 13 CLK cycles: the inputs are
// tracked from the fall of cycle 12 to the rise of cycle 2, where TRST falls (the sampling
// instant), and bits 9 to 0 are decided at the falls of cycles 3 to 12 from COMP, which holds
// the decision the comparator took at the rise of CLKC. PD forces the power-down state at once,
// with or without a clock; after its release through a two-flop synchroniser the control tracks
// for NWAIT cycles while the bias settles, then converts. RSTN does what PD does and also sets
// the kept trim to mid-code. A release that finds CAL high first calibrates the comparator's
// offset trim: with the tops on VCMT it searches TRIM MSB first, each trial decided by the
// majority of NCAL decisions, and keeps the result once the last trial is decided.

module sar_ctrl #(
    parameter int NWAIT = 8,
    parameter int NCAL  = 16
) (
    input  logic       CLK,
    input  logic       PD,
    input  logic       COMP,
    input  logic       RSTN,
    input  logic       CAL,
    output logic       PDI,
    output logic       TRST,
    output logic       SMP,
    output logic       CLKC,
    output logic [9:0] DP,
    output logic [9:0] DN,
    output logic [6:0] TRIM,
    output logic [9:0] DOUT,
    output logic       DRDY
);

  localparam logic [3:0] LAST = 4'd12;
  localparam logic [9:0] MSB_PLATES = 10'b11_1110_0000;
  localparam logic [3:0] WAIT_END = 4'(NWAIT - 1);
  localparam logic [6:0] MID_TRIM = 7'd64;
  localparam int VOTE_BITS = (NCAL > 1) ? $clog2(NCAL) : 1;
  localparam int TALLY_BITS = $clog2(NCAL + 1);
  localparam logic [VOTE_BITS-1:0] VOTE_END = VOTE_BITS'(NCAL - 1);

  if (NWAIT < 1 || NWAIT > 10) begin : bad_nwait
    $error("sar_ctrl: NWAIT must lie in 1..10");
  end
  if (NCAL < 1 || NCAL > 64) begin : bad_ncal
    $error("sar_ctrl: NCAL must lie in 1..64");
  end

  // power-down synchroniser; RSTN low is a power-down too
  logic       pd_in;
  logic [1:0] pd_sync;

  assign pd_in = PD | ~RSTN;

  always_ff @(posedge CLK or posedge pd_in)
    if (pd_in) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};

  // pd_in is ORed in so that the outputs take the power-down state even before the
  // asynchronous set has acted (time zero of a simulation, a stopped clock).
  assign PDI = pd_in | pd_sync[1];

  // CAL, taken at the rise on which PDI falls
  logic cal_req;

  always_ff @(posedge CLK or posedge pd_in)
    if (pd_in) cal_req <= 1'b0;
    else if (pd_sync == 2'b10) cal_req <= CAL;

  // rise domain: cycle count, wake-up wait, calibration, sampling and DRDY
  logic [3:0] cycle;
  logic       waking;
  logic [3:0] wait_count;
  logic       sampled;  // high from the rise of cycle 2 to the rise of cycle 12
  logic       ready;
  logic       cal_phase;  // from the end of the wait to the rise after the last trial
  logic       calibrating;  // fall domain, below

  always_ff @(posedge CLK or posedge PDI)
    if (PDI) begin
      cycle      <= 4'd1;
      waking     <= 1'b1;
      wait_count <= 4'd0;
      sampled    <= 1'b0;
      ready      <= 1'b0;
      cal_phase  <= 1'b0;
    end else if (waking) begin
      if (wait_count == WAIT_END) begin
        waking <= 1'b0;
        if (cal_req) begin
          cal_phase <= 1'b1;
        end else begin
          cycle   <= 4'd2;
          sampled <= 1'b1;
        end
      end else begin
        wait_count <= wait_count + 4'd1;
      end
    end else if (cal_phase) begin
      // the last trial was decided at the fall before: an ordinary track, as after cycle 12
      if (!calibrating) begin
        cal_phase <= 1'b0;
        cycle     <= 4'd0;
      end
    end else begin
      cycle   <= (cycle == LAST) ? 4'd0 : cycle + 4'd1;
      sampled <= (cycle >= 4'd1) && (cycle <= 4'd10);
      // PDI restarts the count, so a cut conversion never reaches cycle 12
      ready   <= (cycle == LAST);
    end

  // fall domain: trials, decisions and the result
  logic       tracking;
  logic       converting;  // CLKC's enable, in conversions and in the calibration
  logic [9:0] trial;
  logic [9:0] trial_n;
  logic [9:0] result;
  logic [9:0] bit_mask;
  logic [9:0] decided;
  logic [9:0] next_trial;

  assign bit_mask   = 10'b1 << (LAST - cycle);
  assign decided    = COMP ? (trial & ~bit_mask) : trial;
  assign next_trial = decided | (bit_mask >> 1);

  // calibration: working trim, trial bit, decisions of this trial and how many read 1
  logic [6:0]            trim_work;
  logic [6:0]            trim_kept;
  logic [2:0]            trim_bit;
  logic [VOTE_BITS-1:0]  votes;
  logic [TALLY_BITS-1:0] highs;
  logic [6:0]            trim_mask;
  logic                  too_high;
  logic [6:0]            trim_decided;
  logic                  trial_done;
  logic                  search_done;

  // The calibration's registers take the fall clock only at the falls of the calibration,
  // from the one after the wait's last rise to that of the last decision. cal_run, a fall
  // register, enables it; the enable is latched while CLK is high, so the gated clock rises only
  // with CLK's fall, and cal_run has settled before the latch opens.
  logic cal_run;
  logic cal_clock_on;
  logic cal_clock;

  always_ff @(negedge CLK or posedge PDI)
    if (PDI) cal_run <= 1'b0;
    else if (waking && wait_count == WAIT_END && cal_req) cal_run <= 1'b1;
    else if (search_done) cal_run <= 1'b0;

  always_latch if (CLK) cal_clock_on <= cal_run;

  assign cal_clock = ~CLK & cal_clock_on;

  assign trim_mask    = 7'b1 << trim_bit;
  // a majority of decisions COMP = 1 clears the bit; a tie keeps it
  assign too_high     = (highs + TALLY_BITS'(COMP)) > TALLY_BITS'(NCAL / 2);
  assign trim_decided = too_high ? (trim_work & ~trim_mask) : trim_work;
  assign trial_done   = calibrating && (votes == VOTE_END);
  assign search_done  = trial_done && (trim_bit == 3'd0);

  // the search, on the gated fall clock
  always_ff @(posedge cal_clock or posedge PDI)
    if (PDI) begin
      calibrating <= 1'b0;
      trim_work   <= MID_TRIM;
      trim_bit    <= 3'd6;
      votes       <= '0;
      highs       <= '0;
    end else if (!calibrating) begin
      // the first gated fall: the MSB trial (mid-code) is already out
      calibrating <= 1'b1;
      trim_work   <= MID_TRIM;
      trim_bit    <= 3'd6;
      votes       <= '0;
      highs       <= '0;
    end else if (trial_done) begin
      votes <= '0;
      highs <= '0;
      if (search_done) begin
        calibrating <= 1'b0;
        trim_work   <= trim_decided;
      end else begin
        trim_work <= trim_decided | (trim_mask >> 1);
        trim_bit  <= trim_bit - 3'd1;
      end
    end else begin
      votes <= votes + 1'b1;
      highs <= highs + TALLY_BITS'(COMP);
    end

  always_ff @(negedge CLK or posedge PDI)
    if (PDI) begin
      tracking   <= 1'b1;
      converting <= 1'b0;
      trial      <= 10'd0;
      trial_n    <= 10'd0;
      result     <= 10'd0;
    end else if (cal_phase && !calibrating) begin
      // tops held on VCMT, the bits at zero
      tracking   <= 1'b0;
      converting <= 1'b1;
    end else if (calibrating) begin
      if (search_done) begin
        // an ordinary track follows, as after the fall of cycle 12
        tracking   <= 1'b1;
        converting <= 1'b0;
      end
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

  // kept trim: only RSTN clears it, and only a finished search writes it
  always_ff @(posedge cal_clock or negedge RSTN)
    if (!RSTN) trim_kept <= MID_TRIM;
    else if (search_done) trim_kept <= trim_decided;

  // outputs, forced to the power-down state by PDI
  // converting changes only just after CLK falls, so CLKC cannot glitch. TRST falls with
  // sampled at the rise of cycle 2 and rises with tracking at the fall of cycle 12; cal_phase
  // holds it high through the calibration and changes only while tracking holds it high too.
  // TRIM's select, cal_phase, changes only at rises, while the working trim is steady.
  assign CLKC = CLK & converting & ~PDI;
  assign SMP  = tracking & ~PDI;
  assign TRST = PDI | cal_phase | (tracking & ~sampled);
  assign DP   = trial & {10{~PDI}};
  assign DN   = trial_n & {10{~PDI}};
  assign TRIM = (cal_phase ? trim_work : trim_kept) & {7{~PDI}};
  assign DOUT = result & {10{~PDI}};
  assign DRDY = ready & ~PDI;

endmodule
