`timescale 1ns / 1ps

// Self-checking bench of sar_ctrl with an ideal comparator and a trimmed comparator of known
// offset for the calibration
module tb_sar_ctrl;

  localparam int NWAIT = 8;
  localparam int NCAL = 16;
  localparam int DECISIONS = 7 * NCAL;
  localparam realtime T = 38.46ns;
  localparam realtime HALF = 19.23ns;
  localparam realtime COMP_DELAY = 6ns;
  localparam real VREF = 1.0;
  localparam int WAKE_RISES = 2 + NWAIT + 11;
  // the wait, seven trials, then an ordinary track of three rises and a conversion
  localparam int CAL_RISES = 2 + NWAIT + DECISIONS + 3 + 11;
  localparam real STEP = 0.2e-3;  // ideal trim step, V
  localparam int MAX_MESSAGES = 20;

  // stimulus
  logic CLK = 1'b0;
  logic PD;  // set at time zero, so that it is an edge
  logic RSTN;  // the same
  logic CAL = 1'b0;
  logic clock_run = 1'b0;
  real  vin = 0.0;

  // outputs
  logic       PDI, TRST, SMP, CLKC, DRDY;
  logic [9:0] DP, DN, DOUT;
  logic [6:0] TRIM;
  logic       COMP = 1'b0;

  sar_ctrl #(
      .NWAIT(NWAIT),
      .NCAL (NCAL)
  ) dut (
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

  // With TRST high the tops sit on VCMT and the comparator sees no difference: it decides
  // sign(t(TRIM) - offset + noise), t the trim's input-referred shift from mid-code 64.
  real trim_w[7];
  real cal_offset = 0.0;
  real cal_noise = 0.0;
  int  noise_seed = 7;

  task automatic ideal_steps();
    for (int k = 0; k < 7; k++) trim_w[k] = STEP * (2.0 ** k);
  endtask

  // uneven: overlaps below bits 2 and 5, a gap of 0.1 mV below bit 6
  task automatic uneven_steps();
    trim_w = '{0.23e-3, 0.37e-3, 0.71e-3, 1.66e-3, 3.05e-3, 6.12e-3, 12.84e-3};
  endtask

  function automatic real trim_shift(input logic [6:0] code);
    real t = -trim_w[6];
    for (int k = 0; k < 7; k++) if (code[k]) t += trim_w[k];
    return t;
  endfunction

  function automatic real normal();
    real u1, u2;
    u1 = (real'($unsigned($random(noise_seed))) + 0.5) / 4294967296.0;
    u2 = (real'($unsigned($random(noise_seed))) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // the search's known answer without noise, written apart from the reference below
  function automatic logic [6:0] search_code(input real offset);
    logic [6:0] code = '0;
    for (int k = 6; k >= 0; k--) begin
      code[k] = 1'b1;
      if (trim_shift(code) - offset > 0.0) code[k] = 1'b0;
    end
    return code;
  endfunction

  real comp_level;
  int  cal_decisions = 0;
  always @(posedge CLKC) begin
    if (TRST === 1'b1) begin
      cal_decisions++;
      comp_level = trim_shift(TRIM) - cal_offset + cal_noise * normal();
      #COMP_DELAY COMP = (comp_level > 0.0);
    end else begin
      comp_level = dac_level(DP, DN);
      #COMP_DELAY COMP = (comp_level > sampled);
    end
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
    CALIBRATE,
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
  // calibration: CAL as taken, falls since it began, the trims and the trial's decisions
  logic       exp_cal = 1'b0;
  int         cal_falls = 0;
  logic [6:0] exp_work = 7'd64;
  logic [6:0] exp_kept = 7'd64;
  int         ref_bit = 6;
  int         ref_votes = 0;
  int         ref_highs = 0;
  int         searches_done = 0;
  logic       after_cal = 1'b0;  // cycle 0 after a calibration: no code on the MSB plates

  task automatic check_outputs(input string where);
    logic exp_pdi, exp_trst, exp_smp, exp_clkc;
    logic [9:0] exp_dp, exp_dn;
    logic [6:0] exp_trim;
    exp_trim = exp_kept;
    case (mode)
      POWER_DOWN: begin
        {exp_pdi, exp_trst, exp_smp, exp_clkc} = 4'b1100;
        exp_dp   = '0;
        exp_dn   = '0;
        exp_trim = '0;
      end
      WAKE: begin
        {exp_pdi, exp_trst, exp_smp, exp_clkc} = 4'b0110;
        exp_dp = '0;
        exp_dn = '0;
      end
      CALIBRATE: begin
        // SMP falls at the first fall, CLKC pulses on the next DECISIONS rises, and SMP rises
        // again at the fall of the last decision
        exp_pdi  = 1'b0;
        exp_trst = 1'b1;
        exp_smp  = (cal_falls == 0) || (cal_falls > DECISIONS);
        exp_clkc = (CLK === 1'b1) && (cal_falls >= 1) && (cal_falls <= DECISIONS);
        exp_dp   = '0;
        exp_dn   = '0;
        exp_trim = exp_work;
      end
      default: begin
        exp_pdi  = 1'b0;
        exp_trst = (phase == 25) || (phase <= 3);
        exp_smp  = (phase == 25) || (phase <= 4);
        exp_clkc = (phase % 2 == 0) && (phase >= 6);
        // after the last decision the MSB plates keep the code until the fall of cycle 0
        exp_dp   = (phase >= 5 && phase <= 24) ? exp_trial
                 : ((phase == 25 || phase == 0) && !after_cal) ? (exp_trial & 10'b11_1110_0000)
                 : '0;
        exp_dn   = (phase >= 5 && phase <= 24) ? ~exp_trial
                 : ((phase == 25 || phase == 0) && !after_cal) ? (~exp_trial & 10'b11_1110_0000)
                 : '0;
      end
    endcase
    if (PDI !== exp_pdi) fail($sformatf("%s: PDI %b, expected %b", where, PDI, exp_pdi));
    if (TRST !== exp_trst) fail($sformatf("%s: TRST %b, expected %b", where, TRST, exp_trst));
    if (SMP !== exp_smp) fail($sformatf("%s: SMP %b, expected %b", where, SMP, exp_smp));
    if (CLKC !== exp_clkc) fail($sformatf("%s: CLKC %b, expected %b", where, CLKC, exp_clkc));
    if (DP !== exp_dp) fail($sformatf("%s: DP %b, expected %b", where, DP, exp_dp));
    if (DN !== exp_dn) fail($sformatf("%s: DN %b, expected %b", where, DN, exp_dn));
    if (TRIM !== exp_trim) fail($sformatf("%s: TRIM %0d, expected %0d", where, TRIM, exp_trim));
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

  // RSTN low is a power-down that also sets the kept trim to mid-code
  always @(RSTN) begin
    if (RSTN !== 1'b1) begin
      enter_power_down();
      exp_kept = 7'd64;
    end
    #1ps check_outputs($sformatf("RSTN %b", RSTN));
  end

  always @(posedge CLK) begin
    if (PD || !RSTN) begin
      enter_power_down();
    end else begin
      case (mode)
        POWER_DOWN: begin
          sync_rises++;
          if (sync_rises == 2) begin
            mode       = WAKE;
            wait_rises = 0;
            exp_cal    = CAL;
          end
        end
        WAKE: begin
          wait_rises++;
          if (wait_rises == NWAIT) begin
            if (exp_cal) begin
              mode      = CALIBRATE;
              cal_falls = 0;
              exp_work  = 7'd64;
              ref_bit   = 6;
              ref_votes = 0;
              ref_highs = 0;
            end else begin
              mode             = RUN;
              phase            = 4;
              conversion_input = vin;
            end
          end
        end
        CALIBRATE: begin
          // the rise after the last decision is that of cycle 0 of an ordinary track
          if (cal_falls > DECISIONS) begin
            mode      = RUN;
            phase     = 0;
            exp_ready = 1'b0;
            after_cal = 1'b1;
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
    if (!PD && RSTN && mode == CALIBRATE) begin
      if (cal_falls >= 1 && cal_falls <= DECISIONS) begin
        ref_votes++;
        if (comp_now) ref_highs++;
        if (ref_votes == NCAL) begin
          // more than half of the decisions COMP = 1: too high, the bit is cleared
          if (2 * ref_highs > NCAL) exp_work[ref_bit] = 1'b0;
          if (ref_bit > 0) begin
            ref_bit--;
            exp_work[ref_bit] = 1'b1;
          end else begin
            exp_kept = exp_work;
            searches_done++;
          end
          ref_votes = 0;
          ref_highs = 0;
        end
      end
      cal_falls++;
    end
    if (!PD && RSTN && mode == RUN) begin
      phase = (phase + 1) % 26;
      if (phase == 1) begin
        exp_trial = '0;
        after_cal = 1'b0;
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
  always @(PDI or TRST or SMP or CLKC or DP or DN or TRIM or DOUT or DRDY)
    fork
      begin
        #1ps;
        if ((^{PDI, TRST, SMP, CLKC, DP, DN, TRIM, DOUT, DRDY}) === 1'bx) begin
          unknowns++;
          fail($sformatf("unknown output %b %b %b %b %b %b %b %b %b", PDI, TRST, SMP, CLKC, DP, DN, TRIM, DOUT, DRDY));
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
  always @(posedge RSTN)
    if (PD === 1'b0) begin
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

  // until the given rise after PD fell
  task automatic to_rise(input int n);
    do begin
      @(posedge CLK);
      #1ps;
    end while (rises_since_pd_fall < n);
  endtask

  // PD raised for three rises, released with CAL high; CAL is dropped after the rise that
  // takes it
  task automatic start_calibration(input real offset, input real noise_v);
    cal_offset = offset;
    cal_noise  = noise_v;
    PD = 1'b1;
    rises(3);
    CAL = 1'b1;
    @(posedge CLK);
    #5ns PD = 1'b0;
    measure_wake = 1'b1;
    rises(3);
    CAL = 1'b0;
  endtask

  // a whole calibration and the first code after it
  task automatic calibrate(input real offset, input real noise_v);
    start_calibration(offset, noise_v);
    convert(0.2);
    if (last_wake_rises != CAL_RISES)
      fail($sformatf("first DRDY after a calibration on rise %0d", last_wake_rises));
  endtask

  task automatic expect_trim(input string what, input logic [6:0] code);
    if (TRIM !== code) fail($sformatf("%s: TRIM %0d, expected %0d", what, TRIM, code));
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
  // offsets and their codes with ideal steps: inside, on mid-code, at and beyond both ends
  real         known_offset[9] = '{3.17e-3, -5.43e-3, 0.0, 0.05e-3, -0.05e-3, 12.7e-3, 20e-3,
                                   -12.7e-3, -20e-3};
  logic [6:0]  known_code[9] = '{79, 36, 64, 64, 63, 127, 127, 0, 0};
  real         uneven_offset[5] = '{2.9e-3, -7.7e-3, 11.0e-3, -0.4e-3, 6.05e-3};
  int          decisions_before;
  real         residual, worst_residual;
  logic [6:0]  kept_before;

  initial begin

    // reset: PD high and RSTN low from time zero with the clock stopped, RSTN released, PD
    // released before the clock starts
    PD   = 1'b1;
    RSTN = 1'b0;
    case_start = errors;
    #1ps check_outputs("time zero");
    #50ns check_outputs("RSTN low, clock stopped");
    RSTN = 1'b1;
    #50ns check_outputs("clock stopped");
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

    // calibration against known offsets with ideal steps
    case_start = errors;
    ideal_steps();
    foreach (known_offset[i]) begin
      decisions_before = cal_decisions;
      calibrate(known_offset[i], 0.0);
      expect_trim($sformatf("offset %0.3f mV", known_offset[i] * 1e3), known_code[i]);
      if (known_code[i] !== search_code(known_offset[i])) fail("known answers disagree");
      if (cal_decisions - decisions_before != DECISIONS)
        fail($sformatf("%0d calibration decisions", cal_decisions - decisions_before));
    end
    $display("cal_rises = %0d", last_wake_rises);
    $display("cal_us = %0.3f", last_wake_time / 1000.0);
    $display("cal_known_errors = %0d", case_errors());

    // uneven steps, with overlaps and a gap
    case_start = errors;
    uneven_steps();
    foreach (uneven_offset[i]) begin
      calibrate(uneven_offset[i], 0.0);
      expect_trim($sformatf("uneven steps, offset %0.3f mV", uneven_offset[i] * 1e3),
                  search_code(uneven_offset[i]));
    end
    $display("cal_uneven_errors = %0d", case_errors());

    // noise of 0.3 mV rms, seeded: each majority as the decisions read, the residual within
    // a step and a half of 0.2 mV either side
    case_start = errors;
    ideal_steps();
    worst_residual = 0.0;
    for (int i = 0; i < 12; i++) begin
      r = $random(seed);
      calibrate(-10e-3 + 20e-3 * real'(r) / 4294967296.0, 0.3e-3);
      residual = trim_shift(TRIM) - cal_offset;
      if (residual < 0.0) residual = -residual;
      if (residual > worst_residual) worst_residual = residual;
      if (residual > 0.5e-3)
        fail($sformatf("noisy calibration: %0.3f mV left of %0.3f mV", residual * 1e3,
                       cal_offset * 1e3));
    end
    cal_noise = 0.0;
    $display("cal_noisy_worst_mv = %0.4f", worst_residual * 1e3);
    $display("cal_noisy_errors = %0d", case_errors());

    // PD in each of the seven trials leaves the kept trim; one just before the last decision
    // too, and one just after it, which keeps the new trim
    case_start = errors;
    calibrate(3.17e-3, 0.0);
    for (int j = 0; j < 8; j++) begin
      start_calibration(-5.43e-3, 0.0);
      if (j < 7) begin
        to_rise(2 + NWAIT + j * NCAL + NCAL / 2);
        #3ns PD = 1'b1;
      end else begin
        to_rise(2 + NWAIT + DECISIONS);
        #(HALF - 1ns) PD = 1'b1;
      end
      rises(3);
      wake_at(5ns, 0.1);
      if (last_wake_rises != WAKE_RISES)
        fail($sformatf("after a cut calibration, first DRDY on rise %0d", last_wake_rises));
      expect_trim($sformatf("PD in trial %0d", j), 7'd79);
    end
    start_calibration(-5.43e-3, 0.0);
    to_rise(2 + NWAIT + DECISIONS);
    #(HALF + 1ns) PD = 1'b1;
    rises(3);
    wake_at(5ns, 0.1);
    expect_trim("PD after the last decision", 7'd36);
    $display("cal_pd_errors = %0d", case_errors());

    // RSTN in mid-search: mid-code kept, then an ordinary wake-up
    case_start = errors;
    calibrate(3.17e-3, 0.0);
    start_calibration(-5.43e-3, 0.0);
    to_rise(2 + NWAIT + 3 * NCAL + 5);
    #2ns RSTN = 1'b0;
    #20ns RSTN = 1'b1;
    measure_wake = 1'b1;
    convert(-0.2);
    if (last_wake_rises != WAKE_RISES)
      fail($sformatf("after RSTN, first DRDY on rise %0d", last_wake_rises));
    expect_trim("RSTN in mid-search", 7'd64);
    // RSTN in power-down too
    calibrate(3.17e-3, 0.0);
    PD = 1'b1;
    rises(2);
    #3ns RSTN = 1'b0;
    #10ns RSTN = 1'b1;
    rises(2);
    wake_at(5ns, 0.4);
    expect_trim("RSTN in power-down", 7'd64);
    $display("cal_rstn_errors = %0d", case_errors());

    // the clock stopped in mid-search, high (CLKC high) and low: the same search, the same
    // count of rises
    case_start = errors;
    start_calibration(-5.43e-3, 0.0);
    to_rise(2 + NWAIT + 2 * NCAL + 3);
    clock_run = 1'b0;
    #10ns if (CLKC !== 1'b1) fail("clock not stopped with CLKC high");
    #300ns clock_run = 1'b1;
    convert(0.2);
    if (last_wake_rises != CAL_RISES)
      fail($sformatf("clock stopped high: first DRDY on rise %0d", last_wake_rises));
    expect_trim("clock stopped high", 7'd36);
    start_calibration(3.17e-3, 0.0);
    to_rise(2 + NWAIT + 5 * NCAL + 11);
    @(negedge CLK) clock_run = 1'b0;
    #300ns clock_run = 1'b1;
    convert(-0.3);
    if (last_wake_rises != CAL_RISES)
      fail($sformatf("clock stopped low: first DRDY on rise %0d", last_wake_rises));
    expect_trim("clock stopped low", 7'd79);
    $display("cal_stopped_clock_errors = %0d", case_errors());

    // CAL low after a calibration: the trim kept, the usual wake-up
    case_start = errors;
    calibrate(-5.43e-3, 0.0);
    kept_before = TRIM;
    for (int i = 0; i < 2; i++) begin
      PD = 1'b1;
      rises(3);
      wake_at(offsets[i], 0.33);
      if (last_wake_rises != WAKE_RISES)
        fail($sformatf("CAL low: first DRDY on rise %0d", last_wake_rises));
      expect_trim("CAL low after a calibration", kept_before);
      convert(-0.61);
    end
    $display("cal_kept_errors = %0d", case_errors());
    $display("cal_searches = %0d", searches_done);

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
