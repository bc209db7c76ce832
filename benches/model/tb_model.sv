`timescale 1ns / 1fs

// Model bench: DC inputs from a file, or a coherent sine, converted by bansar_rnm; or its
// calibration alone
module tb_model;

  localparam realtime HALF = 500.0ns / 26.0;  // 26 MHz, 2 MS/s
  localparam realtime SINE_STEP = 0.5ns;
  localparam real VCM = 0.5;
  localparam real PI = 3.14159265358979;

  real INP = VCM, INN = VCM, VREF = 1.0;
  logic CLK = 1'b0;
  logic PD = 1'b1;
  logic RSTN;  // low from time zero for 10 ns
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

  initial begin
    RSTN <= 1'b0;
    #10ns RSTN = 1'b1;
  end

  // CLK rises since PD fell
  int rises = 0;
  always @(posedge CLK) rises++;
  always @(negedge PD) rises = 0;

  // sampling instant of the conversion whose code DRDY brings
  realtime sampled_at;
  always @(negedge dut.TRST) sampled_at = $realtime;

  // drive both inputs about the common mode
  task automatic drive(input real difference);
    INP = VCM + 0.5 * difference;
    INN = VCM - 0.5 * difference;
  endtask

  string dc_file, sine_spec, codes_file;
  int fd_in, fd_out, n, samples, cycles, count;
  real value, amplitude_dbfs, frequency, lead_ns;
  real inputs[$];
  realtime start;

  initial begin
    if ($test$plusargs("cal")) begin
      // +cal: PD released with CAL high, the calibration, then the first conversion
      CAL = 1'b1;
      #(3 * HALF + 1ns) PD = 1'b0;
      drive(0.0);
      @(posedge DRDY);
      #1ps;
      $display("cal_code = %0d", dut.control.trim_kept);
      $display("cal_cycles = %0d", rises);
      $display("cal_residual_mv = %0.6f", dut.comparator_offset * 1e3);
      $finish(0);
    end
    if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "tb_model: no +codes=FILE");
    fd_out = $fopen(codes_file, "w");
    if (fd_out == 0) $fatal(1, "tb_model: cannot write %s", codes_file);
    #(3 * HALF + 1ns) PD = 1'b0;

    // first conversion after wake-up, at zero input, is discarded
    drive(0.0);
    @(posedge DRDY);

    if ($value$plusargs("dc=%s", dc_file)) begin
      // each input is set at a DRDY rise and sampled two cycles later, so the next DRDY
      // brings its code
      fd_in = $fopen(dc_file, "r");
      if (fd_in == 0) $fatal(1, "tb_model: cannot read %s", dc_file);
      while (!$feof(fd_in)) begin
        n = $fscanf(fd_in, "%f\n", value);
        if (n != 1) $fatal(1, "tb_model: unreadable line in %s", dc_file);
        inputs.push_back(value);
      end
      $fclose(fd_in);
      foreach (inputs[i]) begin
        drive(inputs[i]);
        @(posedge DRDY);
        $fdisplay(fd_out, "%0.9f %0d %0.4f", inputs[i], DOUT, sampled_at);
      end
    end else if ($value$plusargs("sine=%s", sine_spec)) begin
      // sine=SAMPLES,CYCLES,DBFS: a coherent sine of CYCLES periods in SAMPLES conversions. Its
      // phase is zero at the first recorded sampling instant, two conversions and two cycles
      // from now, less an optional lead (+sine_lead_ns), so that a transistor run can be matched
      n = $sscanf(sine_spec, "%d,%d,%f", samples, cycles, amplitude_dbfs);
      if (n != 3) $fatal(1, "tb_model: +sine=SAMPLES,CYCLES,DBFS");
      lead_ns = 0.0;
      void'($value$plusargs("sine_lead_ns=%f", lead_ns));
      frequency = cycles * 2.0e6 / samples;
      start = $realtime + 2 * 26 * HALF + 4 * HALF - lead_ns * 1ns;
      count = 0;
      fork
        forever begin
          drive(VREF * 10.0 ** (amplitude_dbfs / 20.0) *
                $sin(2.0 * PI * frequency * ($realtime - start) * 1e-9));
          #SINE_STEP;
        end
        begin
          // two conversions of the sine before the record
          repeat (2) @(posedge DRDY);
          while (count < samples) begin
            @(posedge DRDY);
            $fdisplay(fd_out, "%0d %0.4f", DOUT, sampled_at);
            count++;
          end
        end
      join_any
    end else $fatal(1, "tb_model: give +dc=FILE or +sine=SAMPLES,CYCLES,DBFS");
    $fclose(fd_out);
    $finish(0);
  end

endmodule
