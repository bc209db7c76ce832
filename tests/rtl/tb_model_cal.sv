`timescale 1ns / 1fs

// Calibration bench of the real-number model and its control: a comparator offset set in the
// model, the calibration from a PD release with CAL high, the residual offset, and the
// calibrated converter on the centres of codes 511 and 512, which the untrimmed one misses
module tb_model_cal;

  localparam realtime HALF = 500.0ns / 26.0;  // 26 MHz
  localparam real VCM = 0.5;
  localparam real LSB = 1.0 / 512.0;  // differential, VREF 1 V
  localparam int CAL_RISES = 2 + 8 + 7 * 16 + 3 + 11;
  localparam int MAX_MESSAGES = 20;

  real  INP = VCM, INN = VCM, VREF = 1.0;
  logic CLK = 1'b0;
  logic PD;
  logic RSTN;
  logic CAL = 1'b0;
  logic [9:0] DOUT;
  logic DRDY;

  bansar_rnm dut (
      .INP (INP),
      .INN (INN),
      .VREF(VREF),
      .CLK (CLK),
      .PD  (PD),
      .RSTN(RSTN),
      .CAL (CAL),
      .DOUT(DOUT),
      .DRDY(DRDY)
  );

  always #HALF CLK = ~CLK;

  int errors = 0;
  int messages = 0;

  task automatic fail(input string what);
    errors++;
    if (messages < MAX_MESSAGES) $display("FAIL at %0.3f ns: %s", $realtime, what);
    messages++;
  endtask

  int rises = 0;
  always @(posedge CLK) rises++;
  always @(negedge PD) rises = 0;

  // trim steps: ideal 0.2 mV, or uneven with overlaps below bits 2 and 5 and a gap below bit 6
  real step[7];

  task automatic steps(input logic even);
    if (even) for (int k = 0; k < 7; k++) step[k] = 0.2e-3 * (2.0 ** k);
    else step = '{0.23e-3, 0.37e-3, 0.71e-3, 1.66e-3, 3.05e-3, 6.12e-3, 12.84e-3};
  endtask

  // the model's offset, noise and trim weights, in place of a parameter file
  task automatic set_comparator(input real offset, input real noise);
    dut.offset = offset;
    dut.noise = noise;
    for (int k = 0; k < 7; k++) dut.trim_weight[k] = step[k];
    -> dut.parameters_set;
  endtask

  // the search's known answer without noise: the largest code whose shift from 64 does not
  // exceed the offset, bit by bit
  function automatic int search_code(input real offset);
    int code = 0;
    real shift;
    for (int k = 6; k >= 0; k--) begin
      code += 1 << k;
      shift = 0.0;
      for (int j = 0; j < 7; j++) if (code & (1 << j)) shift += step[j];
      if (shift - step[6] - offset > 0.0) code -= 1 << k;
    end
    return code;
  endfunction

  // a DC input held over two conversions; the second code is its own
  task automatic code_of(input real diff, output int code);
    INP = VCM + 0.5 * diff;
    INN = VCM - 0.5 * diff;
    repeat (2) @(posedge DRDY);
    code = DOUT;
  endtask

  task automatic release_pd(input logic cal);
    PD = 1'b1;
    repeat (3) @(posedge CLK);
    CAL = cal;
    #5ns PD = 1'b0;
    repeat (3) @(posedge CLK);
    CAL = 1'b0;
    @(posedge DRDY);
  endtask

  int  untrimmed, centre_511, centre_512;
  real residual;

  task automatic calibrate(input string name, input real offset, input real noise,
                           input logic even, input real bound, input logic centres);
    steps(even);
    set_comparator(offset, noise);
    // RSTN: mid-code, the untrimmed converter first
    PD = 1'b1;
    RSTN = 1'b0;
    #10ns RSTN = 1'b1;
    release_pd(1'b0);
    code_of(0.0, untrimmed);
    release_pd(1'b1);
    if (rises != CAL_RISES) fail($sformatf("%s: first DRDY on rise %0d", name, rises));
    residual = dut.comparator_offset;
    if (noise == 0.0 && dut.control.trim_kept !== 7'(search_code(offset)))
      fail($sformatf("%s: trim %0d, expected %0d", name, dut.control.trim_kept,
                     search_code(offset)));
    if (residual > bound || residual < -bound)
      fail($sformatf("%s: residual %0.4f mV", name, residual * 1e3));
    code_of(0.0, centre_511);
    code_of(LSB, centre_512);
    if (centres && (centre_511 != 511 || centre_512 != 512))
      fail($sformatf("%s: codes %0d and %0d at the centres of 511 and 512", name, centre_511,
                     centre_512));
    $display("model_cal_%s: offset %0.3f mV, trim %0d, residual %0.4f mV, 0 V gave %0d untrimmed and %0d trimmed, 1 LSB %0d",
             name, offset * 1e3, dut.control.trim_kept, residual * 1e3, untrimmed, centre_511,
             centre_512);
  endtask

  initial begin
    PD   <= 1'b1;
    RSTN <= 1'b0;
    #10ns RSTN = 1'b1;
    #1ns;
    // without noise, ideal steps: the residual within one step
    calibrate("ideal", 3.137e-3, 0.0, 1'b1, 0.2e-3, 1'b1);
    // 0.3 mV rms of noise (the model's own seeded draw) with uneven steps
    calibrate("noisy", -5.43e-3, 0.3e-3, 1'b0, 0.5e-3, 1'b1);
    // beyond the range: the trim stops at 127
    calibrate("beyond", 20e-3, 0.0, 1'b1, 7.5e-3, 1'b0);
    if (dut.control.trim_kept !== 7'd127) fail("beyond the range: the trim is not 127");
    $display("failures = %0d", errors);
    $finish(0);
  end

  initial begin
    #200us;
    fail("bench timed out");
    $display("failures = %0d", errors);
    $finish(0);
  end

endmodule
