`timescale 1ns / 1ps

// Real-number model of the bansar macro for the chip's simulations. The conversion control is
// the real rtl/sar_ctrl.sv; the analog half is written as its equations: the input is sampled
// at the TRST fall with the switch's tracking lag and kT/C noise, each trial compares the DAC's
// measured bit weights against it at the comparator's input with offset, noise and a decision
// delay that grows as the overdrive shrinks, and the comparator decides nothing until the bias
// has settled after power-down. The offset trim shifts the comparator's offset by its bit
// weights from mid-code, and while TRST holds the tops on VCMT the comparator sees no input
// difference, as in the calibration. Every figure comes from a parameter file (+bansar_params=FILE,
// lines of "name value") written by a bench that measured the blocks at one corner; without
// one the model runs its ideal set and says so.

module bansar_rnm #(
    parameter int NWAIT = 8
) (
    input  real        INP,
    input  real        INN,
    input  real        VREF,
    input  logic       CLK,
    input  logic       PD,
    input  logic       RSTN,
    input  logic       CAL,
    output logic [9:0] DOUT,
    output logic       DRDY
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int MAX_POINTS = 12;
  // an input that has not moved for this long is taken as held, not as a ramp
  localparam realtime RAMP_GAP = 10ns;

  // control
  logic PDI, TRST, SMP, CLKC, COMP;
  logic [9:0] DP, DN;
  logic [6:0] TRIM;

  sar_ctrl #(.NWAIT(NWAIT)) control (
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

  // parameter set, ideal until a file is read
  real vref_set = 1.0;  // VREF at which the weights were measured, V
  real gain = 1.0;  // comparator input difference per sampled input difference
  real weight[10];  // bit weights at the comparator's input, V
  real top_zero;  // comparator input difference at code 0 and zero input, V
  real offset = 0.0;  // comparator offset at trim mid-code 64, V
  real trim_weight[7];  // input-referred shift when trim bit k goes 0 to 1, V, toward COMP = 1
  real noise = 0.0;  // comparator input noise, V rms
  real delay_overdrive[MAX_POINTS];  // V, rising
  real delay_time[MAX_POINTS];  // ns
  int  delay_points = 0;
  real track_level[MAX_POINTS];  // V, rising
  real track_tau[MAX_POINTS];  // ns
  int  track_points = 0;
  real cs = 0.0;  // sampling capacitance of one side, F (0: no kT/C)
  real temp_c = 27.0;
  real bias_settle = 0.0;  // ns after PDI falls
  real top_lag = 0.0;  // ns, sampling lag from the top plate's reset
  int  seed = 1;

  // names: the required scalars and weights first, then table points, then the trim weights
  localparam int REQUIRED = 20;
  localparam int TRIM_NAMES = REQUIRED + 4 * MAX_POINTS;
  localparam int PARAMETER_NAMES = TRIM_NAMES + 7;
  string names[PARAMETER_NAMES];

  initial begin
    names[0]  = "vref_v";
    names[1]  = "gain";
    names[2]  = "top_zero_v";
    names[3]  = "offset_v";
    names[4]  = "noise_v";
    names[5]  = "cs_f";
    names[6]  = "temp_c";
    names[7]  = "bias_settle_ns";
    names[8]  = "seed";
    names[9]  = "top_lag_ns";
    for (int k = 0; k < 10; k++) names[10+k] = $sformatf("w%0d_v", k);
    for (int i = 0; i < MAX_POINTS; i++) begin
      names[REQUIRED+i] = $sformatf("delay_od_v_%0d", i);
      names[REQUIRED+MAX_POINTS+i] = $sformatf("delay_ns_%0d", i);
      names[REQUIRED+2*MAX_POINTS+i] = $sformatf("track_level_v_%0d", i);
      names[REQUIRED+3*MAX_POINTS+i] = $sformatf("track_tau_ns_%0d", i);
    end
    for (int k = 0; k < 7; k++) names[TRIM_NAMES+k] = $sformatf("trim_w%0d_v", k);
  end

  function automatic real ideal_weight(input int k);
    return 1.0 * (2.0 ** k) / 512.0;
  endfunction

  // 0.2 mV a step
  function automatic real ideal_trim_weight(input int k);
    return 0.2e-3 * (2.0 ** k);
  endfunction

  task automatic read_parameters(input string path);
    int fd, n, have_delay, have_track;
    string name;
    real value;
    int idx;
    int seen[PARAMETER_NAMES];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bansar_rnm: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n != 2) $fatal(1, "bansar_rnm: unreadable line in %s", path);
      idx = index_of(name);
      if (idx < 0) $fatal(1, "bansar_rnm: unknown parameter %s", name);
      seen[idx] = 1;
      set_parameter(idx, value);
    end
    $fclose(fd);
    foreach (seen[i])
      if (!seen[i] && i < REQUIRED) $fatal(1, "bansar_rnm: parameter %s missing", names[i]);
  endtask

  function automatic int index_of(input string name);
    for (int i = 0; i < PARAMETER_NAMES; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic void set_parameter(input int idx, input real value);
    int point;
    if (idx == 0) vref_set = value;
    else if (idx == 1) gain = value;
    else if (idx == 2) top_zero = value;
    else if (idx == 3) offset = value;
    else if (idx == 4) noise = value;
    else if (idx == 5) cs = value;
    else if (idx == 6) temp_c = value;
    else if (idx == 7) bias_settle = value;
    else if (idx == 8) seed = int'(value);
    else if (idx == 9) top_lag = value;
    else if (idx < REQUIRED) weight[idx-10] = value;
    else if (idx >= TRIM_NAMES) trim_weight[idx-TRIM_NAMES] = value;
    else begin
      point = (idx - REQUIRED) % MAX_POINTS;
      case ((idx - REQUIRED) / MAX_POINTS)
        0: delay_overdrive[point] = value;
        1: delay_time[point] = value;
        2: track_level[point] = value;
        default: track_tau[point] = value;
      endcase
      if ((idx - REQUIRED) / MAX_POINTS < 2) begin
        if (point + 1 > delay_points) delay_points = point + 1;
      end else if (point + 1 > track_points) track_points = point + 1;
    end
  endfunction

  string parameter_file;
  event  parameters_set;

  initial begin
    real sum;
    #0;
    for (int k = 0; k < 10; k++) weight[k] = ideal_weight(k);
    for (int k = 0; k < 7; k++) trim_weight[k] = ideal_trim_weight(k);
    sum = 0.0;
    for (int k = 0; k < 10; k++) sum += weight[k];
    top_zero = -0.5 * sum;
    if ($value$plusargs("bansar_params=%s", parameter_file)) begin
      read_parameters(parameter_file);
      $display("bansar_rnm: parameters from %s", parameter_file);
    end else
      $display("bansar_rnm: ideal parameter set (no offset, noise, delay or tracking error, binary weights, no settling time)");
    void'($value$plusargs("bansar_seed=%d", seed));
    -> parameters_set;
  end

  // seeded standard normal draw (Box-Muller)
  function automatic real normal();
    real u1, u2;
    u1 = (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
    u2 = (real'($unsigned($random(seed))) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // switch time constant at an input level, linear between the measured levels, flat beyond
  function automatic real track_time(input real x);
    if (track_points == 0) return 0.0;
    if (x <= track_level[0]) return track_tau[0];
    for (int i = 1; i < track_points; i++)
      if (x <= track_level[i])
        return track_tau[i-1] + (track_tau[i] - track_tau[i-1]) * (x - track_level[i-1]) /
            (track_level[i] - track_level[i-1]);
    return track_tau[track_points-1];
  endfunction

  // decision delay against overdrive, linear in the overdrive's logarithm; below the smallest
  // measured overdrive the latch's regeneration slope carries on, so zero overdrive never decides
  function automatic real decision_delay(input real overdrive);
    real slope;
    if (delay_points == 0) return 0.0;
    if (overdrive <= 0.0) return 1e30;
    if (overdrive >= delay_overdrive[0]) begin
      for (int i = 1; i < delay_points; i++)
        if (overdrive <= delay_overdrive[i])
          return delay_time[i-1] + (delay_time[i] - delay_time[i-1]) *
              $ln(overdrive / delay_overdrive[i-1]) / $ln(delay_overdrive[i] / delay_overdrive[i-1]);
      return delay_time[delay_points-1];
    end
    slope = (delay_points > 1) ?
        (delay_time[0] - delay_time[1]) / $ln(delay_overdrive[1] / delay_overdrive[0]) : 0.0;
    return delay_time[0] + slope * $ln(delay_overdrive[0] / overdrive);
  endfunction

  // inputs: last two updates of each side
  real     inp_last = 0.0, inp_before = 0.0, inn_last = 0.0, inn_before = 0.0;
  realtime inp_at = 0.0, inp_before_at = -1.0, inn_at = 0.0, inn_before_at = -1.0;

  always @(INP) begin
    inp_before = inp_last;
    inp_before_at = inp_at;
    inp_last = INP;
    inp_at = $realtime;
  end

  always @(INN) begin
    inn_before = inn_last;
    inn_before_at = inn_at;
    inn_last = INN;
    inn_at = $realtime;
  end

  // An input updated on a fine time step is a ramp between updates, carried on to now; one
  // that has not moved for RAMP_GAP is held. A bottom plate tracking a ramp through the switch
  // lags it by the switch's time constant at that level. The top plate's reset holds TOP against
  // the plates' current while tracking, which delays the sample by a further fixed lag.
  function automatic real sampled_side(input real last, input real previous, input realtime at,
                                       input realtime previous_at);
    real slope, level;
    slope = 0.0;
    if (previous_at >= 0.0 && at > previous_at && at - previous_at <= RAMP_GAP &&
        $realtime - at <= RAMP_GAP)
      slope = (last - previous) / (at - previous_at);
    level = last + slope * ($realtime - at);
    return level - (track_time(level) + top_lag) * slope;
  endfunction

  // sampling at the TRST fall, with kT/C of each side
  real sampled = 0.0;
  real ktc;

  always @(negedge TRST) begin
    // a side held at its first value has had no event to record it
    if (inp_before_at < 0.0) inp_last = INP;
    if (inn_before_at < 0.0) inn_last = INN;
    ktc = (cs > 0.0) ? $sqrt(BOLTZMANN * (temp_c + 273.15) / cs) : 0.0;
    sampled = sampled_side(inp_last, inp_before, inp_at, inp_before_at) + ktc * normal()
            - sampled_side(inn_last, inn_before, inn_at, inn_before_at) - ktc * normal();
  end

  // bias: no decision until it has settled after PDI falls
  realtime bias_ready = 0.0;

  always @(negedge PDI) bias_ready = $realtime + bias_settle;

  // trim: t(c) is the sum of the weights of c's set bits, and the offset was measured at 64
  real comparator_offset = 0.0;  // effective offset with the trim in force, V

  function automatic real trim_shift(input logic [6:0] code);
    real t = 0.0;
    for (int k = 0; k < 7; k++) if (code[k]) t += trim_weight[k];
    return t;
  endfunction

  always @(TRIM or parameters_set)
    comparator_offset = offset - (trim_shift(TRIM) - trim_shift(7'd64));

  // comparator and its decision latch: COMP takes the decision after its delay, unless CLKC
  // falls first, in which case the latch resets undecided and COMP keeps its value. With TRST
  // high both tops sit on VCMT, and the comparator sees its offset, trim and noise alone.
  real level, overdrive, wait_ns;

  function automatic real trial_level(input logic [9:0] code);
    real sum = top_zero;
    for (int k = 0; k < 10; k++) if (code[k]) sum += weight[k];
    return sum * VREF / vref_set;
  endfunction

  initial COMP = 1'b0;

  always @(posedge CLKC) begin : decide
    if (TRST) level = -comparator_offset + noise * normal();
    else level = trial_level(DP) - gain * sampled - comparator_offset + noise * normal();
    overdrive = (level < 0.0) ? -level : level;
    wait_ns = decision_delay(overdrive);
    if ($realtime >= bias_ready && wait_ns < 1e6) begin
      #(wait_ns);
      COMP = level > 0.0;
    end
  end

  always @(negedge CLKC) disable decide;

endmodule
