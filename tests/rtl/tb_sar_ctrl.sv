`timescale 1ns / 1ps

// Self-checking bench of sar_ctrl with an ideal comparator
module tb_sar_ctrl;

  localparam int NWAIT = 8;
  localparam realtime T = 38.46ns;
  localparam realtime HALF = 19.23ns;
  localparam realtime COMP_DELAY = 6ns;
  localparam real VREF = 1.0;
  localparam int WAKE_RISES = 2 + NWAIT + 11;
  localparam int MAX_MESSAGES = 20;

  // stimulus
  logic CLK = 1'b0;
  logic PD;  // set at time zero, so that it is an edge
  logic clock_run = 1'b0;
  real  vin = 0.0;

  // outputs
  logic       PDI, TRST, SMP, CLKC, DRDY;
  logic [9:0] DP, DN, DOUT;
  logic       COMP = 1'b0;

  sar_ctrl #(.NWAIT(NWAIT)) dut (
      .CLK (CLK),
      .PD  (PD),
      .COMP(COMP),
      .PDI (PDI),
      .TRST(TRST),
      .SMP (SMP),
      .CLKC(CLKC),
      .DP  (DP),
      .DN  (DN),
      .DOUT(DOUT),
      .DRDY(DRDY)
  );

  // clock on a half-period grid; it holds its level while stopped
  always begin
    #HALF;
    if (clock_run) CLK = ~CLK;
  end

  // error bookkeeping
  int errors = 0;
  int messages = 0;

  task automatic fail(input string what);
    errors++;
    if (messages < MAX_MESSAGES) $display("FAIL at %0.3f ns: %s", $realtime, what);
    else if (messages == MAX_MESSAGES) $display("(further failures not shown)");
    messages++;
  endtask

  // ideal comparator and its SR latch: decides 6 ns after CLKC rises, holds until the next
  real sampled = 0.0;

  function automatic real dac_level(input logic [9:0] p, input logic [9:0] n);
    real level = 0.0;
    for (int k = 0; k < 10; k++) level += (real'(p[k]) - real'(n[k])) * (2.0 ** k);
    return VREF * level / 1024.0;
  endfunction

  always @(negedge TRST) sampled = vin;

  real comp_level;
  always @(posedge CLKC) begin
    comp_level = dac_level(DP, DN);
    #COMP_DELAY COMP = (comp_level > sampled);
  end

  function automatic int ideal_code(input real v);
    real x = $floor(512.0 * v / VREF + 511.5);
    if (x < 0.0) x = 0.0;
    if (x > 1023.0) x = 1023.0;
    return int'(x);
  endfunction

  // reference of the timing table: half-cycle phase after each CLK edge
  typedef enum {
    POWER_DOWN,
    WAKE,
    RUN
  } mode_t;

  mode_t      mode = POWER_DOWN;
  int         sync_rises = 0;
  int         wait_rises = 0;
  int         phase = 0;
  logic       pending_ready = 1'b0;
  logic       exp_ready = 1'b0;
  logic [9:0] exp_trial = '0;
  logic [9:0] exp_result = '0;
  real        conversion_input = 0.0;

  task automatic check_outputs(input string where);
    logic exp_pdi, exp_trst, exp_smp, exp_clkc;
    logic [9:0] exp_dp, exp_dn;
    case (mode)
      POWER_DOWN: begin
        {exp_pdi, exp_trst, exp_smp, exp_clkc} = 4'b1100;
        exp_dp = '0;
        exp_dn = '0;
      end
      WAKE: begin
        {exp_pdi, exp_trst, exp_smp, exp_clkc} = 4'b0110;
        exp_dp = '0;
        exp_dn = '0;
      end
      default: begin
        exp_pdi  = 1'b0;
        exp_trst = (phase == 25) || (phase <= 3);
        exp_smp  = (phase == 25) || (phase <= 4);
        exp_clkc = (phase % 2 == 0) && (phase >= 6);
        // after the last decision the MSB plates keep the code until the fall of cycle 0
        exp_dp   = (phase >= 5 && phase <= 24) ? exp_trial
                 : (phase == 25 || phase == 0) ? (exp_trial & 10'b11_1110_0000) : '0;
        exp_dn   = (phase >= 5 && phase <= 24) ? ~exp_trial
                 : (phase == 25 || phase == 0) ? (~exp_trial & 10'b11_1110_0000) : '0;
      end
    endcase
    if (PDI !== exp_pdi) fail($sformatf("%s: PDI %b, expected %b", where, PDI, exp_pdi));
    if (TRST !== exp_trst) fail($sformatf("%s: TRST %b, expected %b", where, TRST, exp_trst));
    if (SMP !== exp_smp) fail($sformatf("%s: SMP %b, expected %b", where, SMP, exp_smp));
    if (CLKC !== exp_clkc) fail($sformatf("%s: CLKC %b, expected %b", where, CLKC, exp_clkc));
    if (DP !== exp_dp) fail($sformatf("%s: DP %b, expected %b", where, DP, exp_dp));
    if (DN !== exp_dn) fail($sformatf("%s: DN %b, expected %b", where, DN, exp_dn));
    if (DRDY !== exp_ready) fail($sformatf("%s: DRDY %b, expected %b", where, DRDY, exp_ready));
    if (DOUT !== exp_result) fail($sformatf("%s: DOUT %0d, expected %0d", where, DOUT, exp_result));
  endtask

  task automatic enter_power_down();
    mode          = POWER_DOWN;
    sync_rises    = 0;
    pending_ready = 1'b0;
    exp_ready     = 1'b0;
    exp_trial     = '0;
    exp_result    = '0;
  endtask

  always @(PD) begin
    if (PD === 1'b1) enter_power_down();
    #1ps check_outputs($sformatf("PD %b", PD));
  end

  always @(posedge CLK) begin
    if (PD) begin
      enter_power_down();
    end else begin
      case (mode)
        POWER_DOWN: begin
          sync_rises++;
          if (sync_rises == 2) begin
            mode       = WAKE;
            wait_rises = 0;
          end
        end
        WAKE: begin
          wait_rises++;
          if (wait_rises == NWAIT) begin
            mode             = RUN;
            phase            = 4;
            conversion_input = vin;
          end
        end
        default: begin
          phase = (phase + 1) % 26;
          if (phase == 0) begin
            exp_ready     = pending_ready;
            pending_ready = 1'b0;
          end
          if (phase == 2) exp_ready = 1'b0;
          if (phase == 4) conversion_input = vin;
        end
      endcase
    end
    #1ps check_outputs("CLK rise");
  end

  logic comp_now;
  int   decided_bit;
  always @(negedge CLK) begin
    comp_now = COMP;
    if (!PD && mode == RUN) begin
      phase = (phase + 1) % 26;
      if (phase == 1) begin
        exp_trial = '0;
      end else if (phase == 5) begin
        exp_trial = 10'b10_0000_0000;
      end else if (phase >= 7 && phase <= 25) begin
        decided_bit = 12 - (phase - 1) / 2;
        if (comp_now) exp_trial[decided_bit] = 1'b0;
        if (decided_bit > 0) begin
          exp_trial[decided_bit-1] = 1'b1;
        end else begin
          exp_result    = exp_trial;
          pending_ready = 1'b1;
        end
      end
    end
    #1ps check_outputs("CLK fall");
  end

  // CLKC may change only with CLK, once per edge
  realtime clkc_last_change = -1.0;
  always @(CLKC) begin
    if ($realtime == clkc_last_change) fail("CLKC glitch");
    clkc_last_change = $realtime;
    if (CLKC === 1'b1 && CLK !== 1'b1) fail("CLKC rose without CLK");
  end

  // no unknown output once PD has been seen
  int unknowns = 0;
  always @(PDI or TRST or SMP or CLKC or DP or DN or DOUT or DRDY)
    fork
      begin
        #1ps;
        if ((^{PDI, TRST, SMP, CLKC, DP, DN, DOUT, DRDY}) === 1'bx) begin
          unknowns++;
          fail($sformatf("unknown output %b %b %b %b %b %b %b %b", PDI, TRST, SMP, CLKC, DP, DN, DOUT, DRDY));
        end
      end
    join_none

  // codes at every DRDY, DOUT stability around it
  int      codes_checked = 0;
  int      code_errors = 0;
  int      drdy_count = 0;
  int      dout_unstable = 0;
  realtime dout_changed = 0.0;
  realtime drdy_rose = 0.0;
  int      rises_since_pd_fall = 0;
  realtime pd_fell = 0.0;
  int      last_wake_rises = 0;
  realtime last_wake_time = 0.0;
  logic    measure_wake = 1'b0;

  always @(DOUT) begin
    dout_changed = $realtime;
    if (DRDY === 1'b1) begin
      dout_unstable++;
      fail("DOUT changed while DRDY was high");
    end
  end

  int expected_code;
  always @(posedge DRDY) begin
    expected_code = ideal_code(conversion_input);
    drdy_count++;
    drdy_rose = $realtime;
    if ($realtime - dout_changed < HALF - 1ps) begin
      dout_unstable++;
      fail($sformatf("DOUT settled only %0.3f ns before DRDY", $realtime - dout_changed));
    end
    codes_checked++;
    if (DOUT !== expected_code) begin
      code_errors++;
      fail($sformatf("code %0d for %0.6f V, expected %0d", DOUT, conversion_input, expected_code));
    end
    if (measure_wake) begin
      last_wake_rises = rises_since_pd_fall;
      last_wake_time  = $realtime - pd_fell;
      measure_wake    = 1'b0;
    end
  end

  always @(negedge DRDY)
    if (PD !== 1'b1 && ($realtime - drdy_rose > T + 1ps || $realtime - drdy_rose < T - 1ps))
      fail($sformatf("DRDY high for %0.3f ns", $realtime - drdy_rose));

  always @(posedge CLK) rises_since_pd_fall++;
  always @(negedge PD) begin
    rises_since_pd_fall = 0;
    pd_fell = $realtime;
  end

  // helpers
  task automatic rises(input int n);
    repeat (n) @(posedge CLK);
  endtask

  task automatic to_phase(input int target);
    do begin
      @(CLK);
      #2ps;
    end while (!(mode == RUN && phase == target));
  endtask

  task automatic convert(input real v);
    vin = v;
    @(posedge DRDY);
    #1ps;
  endtask

  // power-down release at an offset after a CLK rise, then the first conversion
  task automatic wake_at(input realtime offset, input real v);
    @(posedge CLK);
    #offset PD = 1'b0;
    measure_wake = 1'b1;
    convert(v);
  endtask

  int case_start;
  function automatic int case_errors();
    return errors - case_start;
  endfunction

  // cases
  int          drdy_before;
  int          worst_wake_rises;
  realtime     worst_wake_time;
  int          seed = 2026;
  int unsigned r;
  real         edge_v;
  realtime     offsets[3] = '{0.5ns, 19.0ns, 38.0ns};

  initial begin

    // reset: PD high from time zero with the clock stopped, released before the clock starts
    PD = 1'b1;
    case_start = errors;
    #1ps check_outputs("time zero");
    #100ns check_outputs("clock stopped");
    PD = 1'b0;
    #100ns check_outputs("PD released, clock stopped");
    clock_run = 1'b1;
    convert(0.0);
    PD = 1'b1;
    rises(3);
    wake_at(5ns, 0.0);
    $display("reset_errors = %0d", case_errors());

    // codes: every code at its centre, both sides of each multiple of 32, the ends, random inputs
    case_start = errors;
    codes_checked = 0;
    for (int c = 0; c < 1024; c++) convert(VREF * (real'(c) - 511.0) / 512.0);
    for (int m = 1; m < 32; m++) begin
      edge_v = VREF * (real'(32 * m) - 511.5) / 512.0;
      convert(edge_v + 0.1e-3);
      convert(edge_v - 0.1e-3);
    end
    convert(0.0);
    convert(-VREF);
    convert(VREF);
    convert(-1.3 * VREF);
    convert(1.3 * VREF);
    convert(VREF * (0.5 - 511.5) / 512.0 + 0.1e-3);
    convert(VREF * (1023.0 - 511.5) / 512.0 - 0.1e-3);
    for (int i = 0; i < 300; i++) begin
      r = $random(seed);
      convert(-1.1 * VREF + 2.2 * VREF * real'(r) / 4294967296.0);
    end
    $display("codes_checked = %0d", codes_checked);
    $display("code_errors = %0d", code_errors);
    $display("dout_unstable = %0d", dout_unstable);
    $display("conversion_errors = %0d", case_errors());

    // PD pulse shorter than a clock, inside one half cycle and across a rise
    case_start = errors;
    vin = 0.25;
    to_phase(14);
    #5ns PD = 1'b1;
    #1ps if (PDI !== 1'b1 || CLKC !== 1'b0 || SMP !== 1'b0) fail("short PD not at once");
    #4ns PD = 1'b0;
    drdy_before = drdy_count;
    rises(WAKE_RISES - 1);
    #1ns if (drdy_count != drdy_before) fail("DRDY from a cut conversion");
    convert(0.25);
    to_phase(17);
    #10ns PD = 1'b1;
    #20ns PD = 1'b0;
    convert(-0.4);
    $display("short_pd_errors = %0d", case_errors());

    // PD with the clock stopped high (CLKC high) and stopped low
    case_start = errors;
    to_phase(10);
    clock_run = 1'b0;
    #10ns if (CLKC !== 1'b1) fail("clock not stopped with CLKC high");
    PD = 1'b1;
    #1ps if (PDI !== 1'b1 || CLKC !== 1'b0 || TRST !== 1'b1 || DP !== '0) fail("PD without clock");
    #200ns PD = 1'b0;
    #200ns check_outputs("PD released, clock stopped");
    clock_run = 1'b1;
    convert(0.6);
    to_phase(13);
    clock_run = 1'b0;
    #5ns PD = 1'b1;
    #300ns clock_run = 1'b1;
    rises(4);
    #3ns PD = 1'b0;
    convert(-0.7);
    $display("stopped_clock_errors = %0d", case_errors());

    // PD for a few cycles in mid-conversion, and between the last decision and DRDY
    case_start = errors;
    vin = 0.1;
    to_phase(16);
    #3ns PD = 1'b1;
    drdy_before = drdy_count;
    rises(3);
    #7ns PD = 1'b0;
    rises(WAKE_RISES - 1);
    #1ns if (drdy_count != drdy_before) fail("DRDY from a cut conversion");
    convert(0.1);
    to_phase(25);
    #4ns PD = 1'b1;
    drdy_before = drdy_count;
    #8ns PD = 1'b0;
    rises(WAKE_RISES - 1);
    #1ns if (drdy_count != drdy_before) fail("DRDY after PD between decision and DRDY");
    convert(-0.9);
    convert(0.9);
    $display("mid_pd_errors = %0d", case_errors());

    // wake-up: PD released just after a rise, mid-cycle and just before a rise
    case_start = errors;
    worst_wake_rises = 0;
    worst_wake_time = 0.0;
    foreach (offsets[i]) begin
      PD = 1'b1;
      rises(3);
      wake_at(offsets[i], 0.33);
      if (last_wake_rises != WAKE_RISES)
        fail($sformatf("first DRDY %0d rises after PD fell", last_wake_rises));
      if (last_wake_time > WAKE_RISES * T) fail("wake-up too long");
      if (last_wake_rises > worst_wake_rises) worst_wake_rises = last_wake_rises;
      if (last_wake_time > worst_wake_time) worst_wake_time = last_wake_time;
    end
    $display("wake_rises = %0d", worst_wake_rises);
    $display("wake_ns = %0.2f", worst_wake_time);
    $display("wake_errors = %0d", case_errors());

    $display("unknown_outputs = %0d", unknowns);
    $display("drdy_count = %0d", drdy_count);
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
