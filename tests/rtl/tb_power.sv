`timescale 1ns / 1ps

// Switching activity of sar_ctrl for the flow's power report: one calibration against a
// comparator of known offset and noise, then conversions of a sine, written to a VCD. It runs
// on the RTL or on the flow's netlist, and checks the trim and every code either way.
module tb_power;

  localparam realtime HALF = 500.0ns / 26.0;  // 26 MHz
  localparam realtime COMP_DELAY = 2ns;
  localparam real PI = 3.14159265358979;
  localparam int CONVERSIONS = 40;
  localparam real OFFSET = 3.17e-3;  // comparator offset at mid-code, V
  localparam real NOISE = 0.3e-3;  // comparator noise, V rms
  localparam real SINE_HZ = 0.97e6 * 40.0 / 41.0;  // near 0.97 MHz, every code a new one
  localparam real SINE_AMPLITUDE = 0.89;  // -1 dBFS of 1 V

  logic CLK = 1'b0;
  logic PD;
  logic RSTN;
  logic CAL = 1'b1;
  logic COMP = 1'b0;
  logic PDI, TRST, SMP, CLKC, DRDY;
  logic [9:0] DP, DN, DOUT;
  logic [6:0] TRIM;

  sar_ctrl dut (
      .CLK (CLK),
      .PD  (PD),
      .COMP(COMP),
      .RSTN(RSTN),
      .CAL (CAL),
      .PDI (PDI),
      .TRST(TRST),
      .SMP (SMP),
      .CLKC(CLKC),
      .DP  (DP),
      .DN  (DN),
      .TRIM(TRIM),
      .DOUT(DOUT),
      .DRDY(DRDY)
  );

  always #HALF CLK = ~CLK;

  // comparator: the trim against its offset while TRST holds the tops on VCMT, else the DAC's
  // level against the sample; it decides COMP_DELAY after CLKC rises
  int  seed = 11;
  real sampled = 0.0;
  real level;

  function automatic real normal();
    real u1, u2;
    u1 = (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
    u2 = (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real trim_shift(input logic [6:0] code);
    return 0.2e-3 * (real'(code) - 64.0);
  endfunction

  function automatic real dac_level(input logic [9:0] p, input logic [9:0] n);
    real sum = 0.0;
    for (int k = 0; k < 10; k++) sum += (real'(p[k]) - real'(n[k])) * (2.0 ** k);
    return sum / 1024.0;
  endfunction

  always @(negedge TRST) sampled = SINE_AMPLITUDE * $sin(2.0 * PI * SINE_HZ * $realtime * 1e-9);

  function automatic int ideal_code(input real v);
    real x = $floor(512.0 * v + 511.5);
    if (x < 0.0) x = 0.0;
    if (x > 1023.0) x = 1023.0;
    return int'(x);
  endfunction

  // each code against its sample, in order
  real samples[$];
  int  code_errors = 0;
  always @(negedge TRST) #0 samples.push_back(sampled);
  always @(posedge DRDY) if (DOUT !== ideal_code(samples.pop_front())) code_errors++;

  always @(posedge CLKC) begin
    if (TRST) level = trim_shift(TRIM) - OFFSET + NOISE * normal();
    else level = dac_level(DP, DN) - sampled;
    #COMP_DELAY COMP = level > 0.0;
  end

  string   vcd_file;
  int      codes = 0;
  realtime released, calibrated;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "tb_power: no +vcd=FILE");
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    PD   <= 1'b1;
    RSTN <= 1'b0;
    #10ns RSTN = 1'b1;
    #(3 * HALF) PD = 1'b0;
    released = $realtime;
    repeat (3) @(posedge CLK);
    CAL = 1'b0;
    @(posedge DRDY);
    calibrated = $realtime;
    repeat (CONVERSIONS) @(posedge DRDY);
    #1ns;
    $dumpflush;
    $display("power_trim = %0d", TRIM);
    $display("power_code_errors = %0d", code_errors);
    $display("power_calibration_us = %0.3f", (calibrated - released) / 1000.0);
    $display("power_conversions = %0d", CONVERSIONS + 1);
    $display("power_window_us = %0.3f", $realtime / 1000.0);
    $display("failures = %0d", code_errors + (TRIM !== 7'd79));
    $finish(0);
  end

endmodule
