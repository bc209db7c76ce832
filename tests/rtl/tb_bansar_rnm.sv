`timescale 1ns / 1fs

// Self-checking bench of the real-number model with its ideal parameter set
module tb_bansar_rnm;

  localparam int NWAIT = 8;
  localparam realtime HALF = 500.0ns / 26.0;  // 26 MHz, 2 MS/s
  localparam int CYCLES = 13;
  localparam int FIRST_SAMPLE = 2 + NWAIT;  // CLK rise after PD falls
  localparam int LATENCY = 11;  // rises from the sampling instant to DRDY
  localparam realtime SET_AFTER = 5ns;  // after the rise before the sampling instant
  localparam realtime DECOY_AFTER = 1ns;  // after the sampling instant
  localparam real VCM = 0.5;
  localparam real PI = 3.14159265358979;
  localparam int SINE_SAMPLES = 1024;
  localparam int SINE_PERIODS = 497;
  localparam real SINE_DBFS = -1.0;
  localparam realtime SINE_STEP = 0.5ns;
  localparam int RANDOM_INPUTS = 300;
  localparam int MAX_MESSAGES = 20;

  // stimulus
  real  INP = VCM, INN = VCM, VREF = 1.0;
  logic CLK = 1'b0;
  logic PD;  // rises from unknown at time zero, so that it is an edge
  logic RSTN;  // falls from unknown at time zero, and rises 5 ns later
  logic CAL = 1'b0;
  logic [9:0] DOUT;
  logic DRDY;

  bansar_rnm #(.NWAIT(NWAIT)) dut (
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

  // error bookkeeping
  int errors = 0;
  int messages = 0;

  task automatic fail(input string what);
    errors++;
    if (messages < MAX_MESSAGES) $display("FAIL at %0.3f ns: %s", $realtime, what);
    else if (messages == MAX_MESSAGES) $display("(further failures not shown)");
    messages++;
  endtask

  function automatic int ideal_code(input real v, input real vref);
    real code = $floor(512.0 * v / vref + 511.5);
    if (code < 0.0) code = 0.0;
    if (code > 1023.0) code = 1023.0;
    return int'(code);
  endfunction

  // input as driven: a held difference, or the sine at any instant
  typedef enum {
    HELD,
    SINE
  } source_t;

  source_t source = HELD;
  real     held_diff = 0.0;
  real     sine_amplitude;
  real     sine_omega;  // rad/ns
  realtime sine_start;
  logic    sine_on = 1'b0;

  function automatic real input_now();
    if (source == SINE) return sine_amplitude * $sin(sine_omega * ($realtime - sine_start));
    return held_diff;
  endfunction

  task automatic drive(input real diff, input real vcm);
    INP = vcm + 0.5 * diff;
    INN = vcm - 0.5 * diff;
  endtask

  task automatic hold(input real diff, input real vcm, input real vref);
    source    = HELD;
    held_diff = diff;
    VREF      = vref;
    drive(diff, vcm);
  endtask

  // Error bound of the ideal set. A held input is sampled exactly. A sine updated every h is
  // extrapolated by the model, each side from its last two updates, to the sampling instant,
  // which lies 0 to h after the last one: the error is x''/2 t (t + h) <= |x''| h^2, so
  // A w^2 h^2 for the difference: 8.3 uV (0.004 LSB) at -1 dBFS, 0.97 MHz and 0.5 ns. 1e-12 V
  // covers rounding.
  localparam real ROUNDING = 1e-12;
  real sine_bound;

  // sampling instants and the code each must give, counted in CLK rises after PD falls
  int  drdy_errors = 0;
  int  rise = 0;
  event rose;
  real     expect_input[$];
  real     expect_vref[$];
  real     expect_bound[$];
  int      expect_rise[$];
  logic    expect_sine[$];

  always @(posedge CLK)
    if (PD === 1'b0) begin
      rise++;
      if (rise >= FIRST_SAMPLE && (rise - FIRST_SAMPLE) % CYCLES == 0) begin
        expect_input.push_back(input_now());
        expect_vref.push_back(VREF);
        expect_bound.push_back((source == SINE) ? sine_bound + ROUNDING : 0.0);
        expect_rise.push_back(rise + LATENCY);
        expect_sine.push_back(source == SINE);
      end
      if (expect_rise.size() > 0 && expect_rise[0] < rise) begin
        fail($sformatf("no DRDY at rise %0d", expect_rise[0]));
        drdy_errors++;
        void'(expect_input.pop_front());
        void'(expect_vref.pop_front());
        void'(expect_bound.pop_front());
        void'(expect_rise.pop_front());
        void'(expect_sine.pop_front());
      end
      ->rose;
    end

  // codes at DRDY's rise
  int  dc_codes = 0, dc_errors = 0, sine_codes = 0, sine_errors = 0, sine_exact = 0;
  int  low, high, exact;
  real sampled_input, bound, vref;

  always @(posedge DRDY) begin
    if (expect_rise.size() == 0 || expect_rise[0] != rise) begin
      fail($sformatf("DRDY at rise %0d, none expected", rise));
      drdy_errors++;
    end else begin
      sampled_input = expect_input.pop_front();
      vref          = expect_vref.pop_front();
      bound         = expect_bound.pop_front();
      void'(expect_rise.pop_front());
      low           = ideal_code(sampled_input - bound, vref);
      high          = ideal_code(sampled_input + bound, vref);
      exact         = ideal_code(sampled_input, vref);
      if (expect_sine.pop_front()) begin
        sine_codes++;
        if (DOUT === exact) sine_exact++;
        if ((^DOUT) === 1'bx || DOUT < low || DOUT > high) begin
          sine_errors++;
          fail($sformatf("sine code %0d for %0.9f V, expected %0d to %0d", DOUT, sampled_input,
                         low, high));
        end
      end else begin
        dc_codes++;
        if (DOUT !== exact) begin
          dc_errors++;
          fail($sformatf("code %0d for %0.9f V at VREF %0.3f V, expected %0d", DOUT,
                         sampled_input, vref, exact));
        end
      end
    end
  end

  // no unknown output once PD has been seen
  int unknowns = 0;
  always @(DOUT or DRDY)
    fork
      begin
        #1fs;
        if ((^{DOUT, DRDY}) === 1'bx) begin
          unknowns++;
          fail($sformatf("unknown output DOUT %b DRDY %b", DOUT, DRDY));
        end
      end
    join_none

  // the parameter set in force is the ideal one
  int ideal_set_errors = 0;

  task automatic check_ideal_set();
    real sum = 0.0;
    if ($test$plusargs("bansar_params")) begin
      ideal_set_errors++;
      fail("a parameter file was given; the bounds hold for the ideal set only");
    end
    for (int k = 0; k < 10; k++) begin
      if (dut.weight[k] != (2.0 ** k) / 512.0) begin
        ideal_set_errors++;
        fail($sformatf("weight %0d is %g V", k, dut.weight[k]));
      end
      sum += dut.weight[k];
    end
    if (dut.top_zero != -0.5 * sum || dut.vref_set != 1.0 || dut.gain != 1.0 ||
        dut.offset != 0.0 || dut.noise != 0.0 || dut.cs != 0.0 || dut.bias_settle != 0.0 ||
        dut.delay_points != 0 || dut.track_points != 0) begin
      ideal_set_errors++;
      fail("the model does not run its ideal set");
    end
    for (int k = 0; k < 7; k++)
      if (dut.trim_weight[k] != 0.2e-3 * (2.0 ** k)) begin
        ideal_set_errors++;
        fail($sformatf("trim weight %0d is %g V", k, dut.trim_weight[k]));
      end
  endtask

  // with CAL low the trim stays at mid-code, and the offset with it
  always @(posedge DRDY)
    if (dut.TRIM !== 7'd64 || dut.comparator_offset != 0.0)
      fail($sformatf("trim %0d, offset %g V with CAL low", dut.TRIM, dut.comparator_offset));

  initial begin
    RSTN <= 1'b0;
    #5ns RSTN = 1'b1;
  end

  // one DC conversion: the input is set a cycle before the sampling instant and replaced by a
  // decoy half a full scale away just after it, so a sample taken a cycle early or late gives a
  // wrong code
  int conversion = 0;

  task automatic wait_rise(input int n);
    while (rise < n) @(rose);
  endtask

  task automatic convert_dc(input real diff, input real vcm, input real vref);
    int  sample_rise = FIRST_SAMPLE + CYCLES * conversion;
    real in_range = (diff > vref) ? vref : (diff < -vref) ? -vref : diff;
    wait_rise(sample_rise - 1);
    #SET_AFTER hold(diff, vcm, vref);
    wait_rise(sample_rise);
    #DECOY_AFTER hold(in_range + ((in_range > 0.0) ? -0.5 : 0.5) * vref, vcm, vref);
    conversion++;
  endtask

  // a transition's input: the code it enters, and the offset from it in LSB
  function automatic real transition(input int code, input real offset_lsb, input real vref);
    return vref * (real'(code) - 511.5 + offset_lsb) / 512.0;
  endfunction

  // cases
  int          seed = 2026;
  int unsigned r;
  real         random_diff;
  real         half_ns;
  real         fractions[2] = '{1e-3, 1e-6};
  int          majors[3] = '{256, 512, 768};

  initial begin
    PD <= 1'b1;
    $display("tb_bansar_rnm: bansar_rnm with its ideal parameter set");
    #1ns check_ideal_set();
    #(3 * HALF) PD = 1'b0;

    // every code's centre at VREF 1 V
    for (int c = 0; c < 1024; c++) convert_dc(1.0 * (real'(c) - 511.0) / 512.0, VCM, 1.0);
    // both ends and beyond
    convert_dc(-1.0, VCM, 1.0);
    convert_dc(1.0, VCM, 1.0);
    convert_dc(-1.3, VCM, 1.0);
    convert_dc(1.3, VCM, 1.0);
    convert_dc(-2.0, VCM, 1.0);
    convert_dc(2.0, VCM, 1.0);
    convert_dc(0.0, VCM, 1.0);
    // a small fraction of an LSB either side of the major transitions, the ends' transitions and
    // every multiple of 32
    foreach (majors[i])
      foreach (fractions[j]) begin
        convert_dc(transition(majors[i], -fractions[j], 1.0), VCM, 1.0);
        convert_dc(transition(majors[i], fractions[j], 1.0), VCM, 1.0);
      end
    foreach (fractions[j]) begin
      convert_dc(transition(1, -fractions[j], 1.0), VCM, 1.0);
      convert_dc(transition(1, fractions[j], 1.0), VCM, 1.0);
      convert_dc(transition(1023, -fractions[j], 1.0), VCM, 1.0);
      convert_dc(transition(1023, fractions[j], 1.0), VCM, 1.0);
    end
    for (int m = 1; m < 32; m++) begin
      convert_dc(transition(32 * m, -1e-3, 1.0), VCM, 1.0);
      convert_dc(transition(32 * m, 1e-3, 1.0), VCM, 1.0);
    end
    // another VREF: a spread of code centres and the major transitions
    for (int c = 0; c < 1024; c += 31) convert_dc(0.9 * (real'(c) - 511.0) / 512.0, VCM, 0.9);
    convert_dc(0.9, VCM, 0.9);
    foreach (majors[i]) begin
      convert_dc(transition(majors[i], -1e-3, 0.9), VCM, 0.9);
      convert_dc(transition(majors[i], 1e-3, 0.9), VCM, 0.9);
    end
    // random inputs over 1.1 full scale, common mode 0.45 V to 0.55 V
    for (int i = 0; i < RANDOM_INPUTS; i++) begin
      r = $random(seed);
      random_diff = -1.1 + 2.2 * real'(r) / 4294967296.0;
      r = $random(seed);
      convert_dc(random_diff, 0.45 + 0.1 * real'(r) / 4294967296.0, 1.0);
    end

    // coherent sine, driven on a fine step from just after a sampling instant; the record
    // starts at the next sampling instant
    half_ns = $floor(HALF * 1.0e6 + 0.5) / 1.0e6;  // each half period as the simulator rounds it
    sine_amplitude = 1.0 * 10.0 ** (SINE_DBFS / 20.0);
    sine_omega = 2.0 * PI * SINE_PERIODS / (SINE_SAMPLES * 2.0 * CYCLES * half_ns);
    sine_bound = sine_amplitude * sine_omega * sine_omega * SINE_STEP * SINE_STEP;
    wait_rise(FIRST_SAMPLE + CYCLES * (conversion - 1));
    #DECOY_AFTER;
    VREF = 1.0;
    sine_start = $realtime;
    source = SINE;
    sine_on = 1'b1;
    fork
      while (sine_on) begin
        drive(input_now(), VCM);
        #SINE_STEP;
      end
    join_none
    wait_rise(FIRST_SAMPLE + CYCLES * (conversion + SINE_SAMPLES - 1));
    sine_on = 1'b0;
    #DECOY_AFTER hold(0.0, VCM, 1.0);

    // the last DRDY, then a cycle more
    wait_rise(FIRST_SAMPLE + CYCLES * (conversion + SINE_SAMPLES - 1) + LATENCY + 1);
    if (expect_rise.size() != 0) fail($sformatf("%0d codes never came", expect_rise.size()));
    $display("model_ideal_set_errors = %0d", ideal_set_errors);
    $display("model_dc_codes = %0d", dc_codes);
    $display("model_dc_errors = %0d", dc_errors);
    $display("model_sine_codes = %0d", sine_codes);
    $display("model_sine_bound_uv = %0.3f", 1e6 * sine_bound);
    $display("model_sine_exact = %0d", sine_exact);
    $display("model_sine_errors = %0d", sine_errors);
    $display("model_drdy_errors = %0d", drdy_errors);
    $display("model_unknown_outputs = %0d", unknowns);
    $display("failures = %0d", errors);
    $finish(0);
  end

  // a hung case ends the run as a failure
  initial begin
    #5ms;
    fail("bench timed out");
    $display("failures = %0d", errors);
    $finish(0);
  end

endmodule
