`timescale 1ns / 1fs

// Reset and power-down bench of the model and its control, from time zero
module tb_reset;

  localparam realtime HALF = 500.0ns / 26.0;  // 26 MHz
  localparam real VCM = 0.5;
  localparam real DIFF = 0.31;  // converted throughout
  localparam int MAX_MESSAGES = 20;

  // Held from time zero: a declared value makes no event, and the model must still convert it
  real INP = VCM + 0.5 * DIFF, INN = VCM - 0.5 * DIFF, VREF = 1.0;

  // one macro whose clock is stopped at time zero, one whose clock runs from time zero, both
  // with PD high and RSTN low at first; one with PD low and RSTN low from time zero, its clock
  // running
  logic stopped_clk = 1'b0, stopped_run = 1'b0, stopped_pd, stopped_rstn;
  logic running_clk = 1'b0, running_run = 1'b1, running_pd, running_rstn;
  logic rstn_clk = 1'b0, rstn_pd, rstn_rstn;

  // clocks on a half-period grid; each holds its level while stopped
  always begin
    #HALF;
    if (stopped_run) stopped_clk = ~stopped_clk;
    if (running_run) running_clk = ~running_clk;
    rstn_clk = ~rstn_clk;
  end

  int messages = 0;

  reset_watch stopped (
      .CLK (stopped_clk),
      .PD  (stopped_pd),
      .RSTN(stopped_rstn),
      .INP (INP),
      .INN (INN),
      .VREF(VREF)
  );

  reset_watch running (
      .CLK (running_clk),
      .PD  (running_pd),
      .RSTN(running_rstn),
      .INP (INP),
      .INN (INN),
      .VREF(VREF)
  );

  reset_watch rstn_only (
      .CLK (rstn_clk),
      .PD  (rstn_pd),
      .RSTN(rstn_rstn),
      .INP (INP),
      .INN (INN),
      .VREF(VREF)
  );

  // helpers for the macro with the stopped start
  task automatic rises(input int n);
    repeat (n) @(posedge stopped_clk);
  endtask

  task automatic codes(input int n);
    repeat (n) @(posedge stopped.macro.DRDY);
    #1ns;  // the watch's counts settle
  endtask

  task automatic stop_clock(input logic level);
    if (level) @(posedge stopped_clk);
    else @(negedge stopped_clk);
    stopped_run = 1'b0;
  endtask

  // a case's errors leave out wrong codes, which have their own count
  function automatic int stopped_errors();
    return stopped.errors - stopped.code_errors;
  endfunction

  task automatic stopped_case(input string name, input int errors_at_start);
    $display("reset_%s_errors = %0d", name, stopped_errors() - errors_at_start);
  endtask

  int errors_at_start;

  initial begin
    // PD rises and RSTN falls from unknown at time zero, after every process waits on them
    stopped_pd   <= 1'b1;
    running_pd   <= 1'b1;
    stopped_rstn <= 1'b0;
    running_rstn <= 1'b0;
    rstn_pd      <= 1'b0;
    rstn_rstn    <= 1'b0;

    fork
      // RSTN released under PD
      #50ns begin
        stopped_rstn = 1'b1;
        running_rstn = 1'b1;
      end

      // PD low throughout: RSTN released, then RSTN low in mid-conversion for 7 ns, then
      // across two rises
      begin
        #130ns rstn_rstn = 1'b1;
        repeat (2) @(posedge rstn_only.macro.DRDY);
        repeat (5) @(posedge rstn_clk);
        #4ns rstn_rstn = 1'b0;
        #7ns rstn_rstn = 1'b1;
        repeat (2) @(posedge rstn_only.macro.DRDY);
        repeat (7) @(posedge rstn_clk);
        #9ns rstn_rstn = 1'b0;
        repeat (2) @(posedge rstn_clk);
        #3ns rstn_rstn = 1'b1;
        repeat (2) @(posedge rstn_only.macro.DRDY);
        #1ns;
      end

      // clock running from time zero: released, then a 4 ns PD inside a half cycle
      begin
        repeat (5) @(posedge running_clk);
        #3ns running_pd = 1'b0;
        repeat (2) @(posedge running.macro.DRDY);
        @(negedge running_clk);
        repeat (4) @(posedge running_clk);
        #5ns running_pd = 1'b1;
        #4ns running_pd = 1'b0;
        repeat (2) @(posedge running.macro.DRDY);
        #1ns;
      end

      begin
        // PD from time zero with the clock stopped, released with it stopped, then started
        errors_at_start = stopped_errors();
        #200ns stopped_pd = 1'b0;
        #200ns stopped.check("PD released, clock stopped");
        stopped_run = 1'b1;
        codes(2);
        stopped_case("time_zero", errors_at_start);

        // PD entered and released with the clock running, mid-conversion
        errors_at_start = stopped_errors();
        rises(5);
        #7ns stopped_pd = 1'b1;
        rises(3);
        #11ns stopped_pd = 1'b0;
        codes(2);
        stopped_case("running_clock", errors_at_start);

        // PD entered with the clock running, clock stopped low, PD released, clock restarted
        errors_at_start = stopped_errors();
        rises(6);
        #3ns stopped_pd = 1'b1;
        rises(2);
        stop_clock(1'b0);
        #150ns stopped_pd = 1'b0;
        #150ns stopped.check("PD released, clock stopped low");
        stopped_run = 1'b1;
        codes(2);
        stopped_case("stopped_low", errors_at_start);

        // the same with the clock stopped high
        errors_at_start = stopped_errors();
        rises(9);
        #13ns stopped_pd = 1'b1;
        rises(1);
        stop_clock(1'b1);
        #150ns stopped_pd = 1'b0;
        #150ns stopped.check("PD released, clock stopped high");
        stopped_run = 1'b1;
        codes(2);
        stopped_case("stopped_high", errors_at_start);

        // clock stopped high in mid-conversion (CLKC high), PD entered and released, restarted
        errors_at_start = stopped_errors();
        rises(7);
        stop_clock(1'b1);
        #10ns if (stopped.macro.control.CLKC !== 1'b1) stopped.fail("CLKC not high");
        stopped_pd = 1'b1;
        #150ns stopped_pd = 1'b0;
        #150ns stopped.check("PD released, clock stopped in a conversion");
        stopped_run = 1'b1;
        codes(2);
        stopped_case("stopped_converting", errors_at_start);
      end
    join

    // every release gave a first DRDY
    if (stopped.releases != 5 || stopped.first_codes != 5)
      stopped.fail($sformatf("%0d releases, %0d first codes", stopped.releases,
                             stopped.first_codes));
    if (running.releases != 2 || running.first_codes != 2)
      running.fail($sformatf("%0d releases, %0d first codes", running.releases,
                             running.first_codes));
    if (rstn_only.releases != 3 || rstn_only.first_codes != 3)
      rstn_only.fail($sformatf("%0d releases, %0d first codes", rstn_only.releases,
                               rstn_only.first_codes));
    $display("reset_running_start_errors = %0d", running.errors - running.code_errors);
    $display("reset_rstn_errors = %0d", rstn_only.errors - rstn_only.code_errors);
    $display("reset_releases = %0d", stopped.releases + running.releases + rstn_only.releases);
    $display("reset_codes = %0d", stopped.codes + running.codes + rstn_only.codes);
    $display("reset_checks = %0d", stopped.checks + running.checks + rstn_only.checks);
    $display("reset_code_errors = %0d",
             stopped.code_errors + running.code_errors + rstn_only.code_errors);
    $display("reset_unknown_outputs = %0d",
             stopped.unknowns + running.unknowns + rstn_only.unknowns);
    $display("failures = %0d", stopped.errors + running.errors + rstn_only.errors);
    $finish(0);
  end

  // a hung case ends the run as a failure
  initial begin
    #100us;
    stopped.fail("bench timed out");
    $display("failures = %0d", stopped.errors + running.errors + rstn_only.errors);
    $finish(0);
  end

endmodule

// The model with its control, watched: every output known after every change, the power-down
// state until PDI falls, and after each release of PD or RSTN a first DRDY on rise 21 with the
// right code; CAL is low, so the trim stays at mid-code
module reset_watch #(
    parameter int NWAIT = 8
) (
    input logic CLK,
    input logic PD,
    input logic RSTN,
    input real  INP,
    input real  INN,
    input real  VREF
);

  localparam int WAKE_RISES = 2 + NWAIT + 11;

  logic [9:0] DOUT;
  logic       DRDY;

  bansar_rnm #(.NWAIT(NWAIT)) macro (
      .INP (INP),
      .INN (INN),
      .VREF(VREF),
      .CLK (CLK),
      .PD  (PD),
      .RSTN(RSTN),
      .CAL (1'b0),
      .DOUT(DOUT),
      .DRDY(DRDY)
  );

  int errors = 0;

  task automatic fail(input string what);
    errors++;
    if (tb_reset.messages < tb_reset.MAX_MESSAGES)
      $display("FAIL at %0.3f ns in %m: %s", $realtime, what);
    else if (tb_reset.messages == tb_reset.MAX_MESSAGES) $display("(further failures not shown)");
    tb_reset.messages++;
  endtask

  // control outputs, and COMP from the model's comparator
  wire        pdi = macro.control.PDI;
  wire        trst = macro.control.TRST;
  wire        smp = macro.control.SMP;
  wire        clkc = macro.control.CLKC;
  wire  [9:0] dp = macro.control.DP;
  wire  [9:0] dn = macro.control.DN;
  wire  [6:0] trim = macro.control.TRIM;
  wire  [9:0] dout = macro.control.DOUT;
  wire        drdy = macro.control.DRDY;
  wire        comp = macro.COMP;

  // rises since PD or RSTN was last released; PDI falls on the second
  wire released = (PD === 1'b0) && (RSTN === 1'b1);
  int rises = 0;
  always @(posedge CLK) if (released) rises++;

  int releases = 0;
  logic waking = 1'b0;
  always @(posedge released) begin
    rises = 0;
    releases++;
    waking = 1'b1;
  end

  // unknowns, and the power-down state while PD is high or PDI has not fallen yet
  int unknowns = 0;
  int checks = 0;

  task automatic check(input string where);
    checks++;
    if ((^{DOUT, DRDY, pdi, trst, smp, clkc, dp, dn, trim, dout, drdy, comp}) === 1'bx) begin
      unknowns++;
      fail({where, $sformatf(": unknown: DOUT %b DRDY %b PDI %b TRST %b SMP %b CLKC %b", DOUT,
                             DRDY, pdi, trst, smp, clkc),
            $sformatf(" DP %b DN %b TRIM %b COMP %b", dp, dn, trim, comp)});
    end
    if (!released || rises < 2) begin
      if ({pdi, trst, smp, clkc, drdy, DRDY} !== 6'b110000 || dp !== '0 || dn !== '0 ||
          trim !== '0 || dout !== '0 || DOUT !== '0)
        fail({where, $sformatf(": not in power-down: PDI %b TRST %b SMP %b CLKC %b", pdi, trst,
                               smp, clkc),
              $sformatf(" DP %b DN %b TRIM %0d DOUT %0d DRDY %b", dp, dn, trim, DOUT, DRDY)});
    end else if (trim !== 7'd64) fail($sformatf("%s: TRIM %0d with CAL low", where, trim));
  endtask

  // every change of an output, of PD or of CLK is checked 1 fs later
  always @(DOUT or DRDY or pdi or trst or smp or clkc or dp or dn or trim or dout or drdy or comp or
           PD or RSTN or CLK)
    fork
      #1fs check("after a change");
    join_none

  initial #1fs check("time zero");

  // codes
  localparam int CODE = 670;  // floor(512 * 0.31 + 511.5)
  int codes = 0;
  int code_errors = 0;
  int first_codes = 0;

  always @(posedge DRDY) begin
    codes++;
    if (DOUT !== CODE) begin
      code_errors++;
      fail($sformatf("code %0d for an input held from time zero, expected %0d", DOUT, CODE));
    end
    if (waking) begin
      first_codes++;
      waking = 1'b0;
      if (rises != WAKE_RISES) fail($sformatf("first DRDY on rise %0d after PD fell", rises));
    end
  end

endmodule
