// ----------------------------------------------------------------------------
// gauq_test_tb.sv  Self-checking testbench of gauq_test on the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gauq_test_tb;

  // ---- Settings -------------------------------------------------------------

  localparam real REF_PERIOD    = 50.0;    // ns, clk_ref at 20 MHz
  localparam int  WINDOW        = 2000;
  localparam int  LONG_WINDOW   = 16000;   // passes 4095 edges above 5.2 MHz
  localparam int  SETTLE        = 160;
  localparam int  START_CYCLES  = 400;     // 20 us for the model to start or retune
  localparam int  MEASURE_EDGES = 64;
  localparam int  MEASURE_LIMIT = 2000;    // clk_ref cycles, 64 edges at 0.64 MHz
  localparam int  RECORD        = 65536;
  localparam real SIM_LIMIT     = 1.0e7;   // ns

  // ---- Oscillator model -----------------------------------------------------

  real        vdd  = 1.2;
  real        vss  = 0.0;
  logic       en   = 1'b0;
  logic [4:0] code = 5'd16;
  logic       osc_ph0, osc_ph90, osc_ph180, osc_ph270;

  // A coarser step than the model's default is enough for edge timing, and
  // the long window runs a millisecond of the model
  gauq_model #(
      .STEP_NS(0.5)
  ) osc (
      .VDD  (vdd),
      .VSS  (vss),
      .EN   (en),
      .CODE4(code[4]),
      .CODE3(code[3]),
      .CODE2(code[2]),
      .CODE1(code[1]),
      .CODE0(code[0]),
      .PH0  (osc_ph0),
      .PH90 (osc_ph90),
      .PH180(osc_ph180),
      .PH270(osc_ph270)
  );

  // ---- Phase routing --------------------------------------------------------

  localparam int NORMAL    = 0;
  localparam int PH90_LOW  = 1;
  localparam int PH90_HIGH = 2;
  localparam int REVERSED  = 3;
  localparam int PH0_LOW   = 4;

  int   route = NORMAL;
  logic ph0, ph90;

  assign ph0  = (route == REVERSED) ? osc_ph90 :
                (route == PH0_LOW)  ? 1'b0     : osc_ph0;
  assign ph90 = (route == REVERSED)  ? osc_ph0 :
                (route == PH90_LOW)  ? 1'b0    :
                (route == PH90_HIGH) ? 1'b1    : osc_ph90;

  // ---- Test logic -----------------------------------------------------------

  logic        clk_ref      = 1'b0;
  logic        rst_n;
  logic        test_en      = 1'b0;
  logic        test_en_long = 1'b0;
  logic [11:0] lim_lo       = 12'd0;
  logic [11:0] lim_hi       = 12'd0;
  logic        done, pass;
  logic [11:0] count;
  logic        done_long, pass_long;
  logic [11:0] count_long;

  always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

  gauq_test #(
      .WINDOW(WINDOW),
      .SETTLE(SETTLE)
  ) dut (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .test_en(test_en),
      .ph0    (ph0),
      .ph90   (ph90),
      .lim_lo (lim_lo),
      .lim_hi (lim_hi),
      .done   (done),
      .pass   (pass),
      .count  (count)
  );

  gauq_test #(
      .WINDOW(LONG_WINDOW),
      .SETTLE(SETTLE)
  ) dut_long (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .test_en(test_en_long),
      .ph0    (ph0),
      .ph90   (ph90),
      .lim_lo (lim_lo),
      .lim_hi (lim_hi),
      .done   (done_long),
      .pass   (pass_long),
      .count  (count_long)
  );

  // ---- PH0 edge record ------------------------------------------------------

  real rise_time[0:RECORD-1];
  int  rises = 0;
  real last_rise = 0.0;

  always @(posedge ph0) begin
    rise_time[rises % RECORD] = $realtime;
    last_rise = $realtime;
    rises = rises + 1;
  end

  // Unknown phases at the test logic while a run is on. Icarus 13 gives
  // $isunknown of a concatenation as 1 for known bits, so the XOR is used.
  logic unknown_phase = 1'b0;

  always @(ph0 or ph90)
    if ((test_en === 1'b1 || test_en_long === 1'b1) && (ph0 ^ ph90) === 1'bx)
      unknown_phase = 1'b1;

  function automatic real rise_at(input int index);
    return rise_time[index % RECORD];
  endfunction

  function automatic real wrap(input real value, input real period);
    return value - period * $floor(value / period);
  endfunction

  function automatic real edge_distance(input real phase, input real period);
    return (phase < period - phase) ? phase : period - phase;
  endfunction

  // Mean PH0 period over the next edges, 0 when PH0 does not run
  task automatic measure_period(output real period);
    int first, waited;
    first  = rises;
    waited = 0;
    while (rises < first + MEASURE_EDGES + 1 && waited < MEASURE_LIMIT) begin
      @(negedge clk_ref);
      waited++;
    end
    if (rises >= first + MEASURE_EDGES + 1)
      period = (rise_at(first + MEASURE_EDGES) - rise_at(first)) / MEASURE_EDGES;
    else period = 0.0;
  endtask

  // ---- Check record ---------------------------------------------------------

  // Failed checks of the whole bench, and the names of those of the case
  int    failures = 0;
  string missed = "";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      missed = {missed, " ", what};
    end
  endtask

  // ---- Runs -----------------------------------------------------------------

  // Results of the last run
  logic        run_done, run_pass;
  logic [11:0] run_count;
  logic        run_cleared;   // done, pass and count low just before test_en rose
  int          run_latency;   // clk_ref cycles from test_en to done, -1 for none
  real         run_period;    // mean PH0 period over the run, 0 without edges
  real         run_drift;     // change of the period between the run's halves

  // The window opens on the third clk_ref rise after test_en rises, and the
  // count is the number of PH0 rises in the window. Starting the run where
  // both ends of the window fall far from a PH0 rise makes the count of a
  // steady oscillator repeat exactly from run to run, which the limit cases
  // need.
  task automatic align(input int window, input real period);
    real open_phase, start_phase, end_phase, margin, best_margin;
    int  best;
    open_phase  = wrap($realtime + 2.5 * REF_PERIOD - last_rise, period);
    best        = 0;
    best_margin = -1.0;
    for (int k = 0; k < 64; k++) begin
      start_phase = wrap(open_phase + k * REF_PERIOD, period);
      end_phase   = wrap(start_phase + window * REF_PERIOD, period);
      margin      = edge_distance(start_phase, period);
      if (edge_distance(end_phase, period) < margin) margin = edge_distance(end_phase, period);
      if (margin > best_margin) begin
        best_margin = margin;
        best        = k;
      end
    end
    repeat (best) @(negedge clk_ref);
  endtask

  task automatic run(input bit long_window, input real align_period);
    int window, first, last, middle, cycles;
    window = long_window ? LONG_WINDOW : WINDOW;

    test_en      = 1'b0;
    test_en_long = 1'b0;
    repeat (4) @(negedge clk_ref);
    if (align_period > 0.0) align(window, align_period);

    if (long_window) run_cleared = !done_long && !pass_long && count_long == 12'd0;
    else run_cleared = !done && !pass && count == 12'd0;

    first         = rises;
    unknown_phase = 1'b0;
    if (long_window) test_en_long = 1'b1;
    else test_en = 1'b1;

    cycles = 0;
    while ((long_window ? done_long : done) !== 1'b1 && cycles < window + SETTLE + 16) begin
      @(negedge clk_ref);
      cycles++;
    end

    run_done    = long_window ? done_long : done;
    run_pass    = long_window ? pass_long : pass;
    run_count   = long_window ? count_long : count;
    run_latency = (run_done === 1'b1) ? cycles : -1;

    last = rises - 1;
    if (last - first >= 16) begin
      middle     = (first + last) / 2;
      run_period = (rise_at(last) - rise_at(first)) / (last - first);
      run_drift  = ((rise_at(middle) - rise_at(first)) / (middle - first)
                  - (rise_at(last) - rise_at(middle)) / (last - middle)) / run_period;
      if (run_drift < 0.0) run_drift = -run_drift;
    end else begin
      run_period = 0.0;
      run_drift  = 0.0;
    end

    // The test logic reads an unknown PH90 as no error, so a run on unknown
    // phases could pass.
    check(!unknown_phase, "known-phases");
  endtask

  // Wait for the model after a change of EN or code
  task automatic settle_model(output real period);
    repeat (START_CYCLES) @(negedge clk_ref);
    measure_period(period);
  endtask

  // ---- Checks ---------------------------------------------------------------

  function automatic real expected_count(input int window);
    return (run_period > 0.0) ? window * REF_PERIOD / run_period : 0.0;
  endfunction

  function automatic real count_tolerance(input int window);
    return 1.0 + expected_count(window) * run_drift;
  endfunction

  // Expected done, pass and a count that follows the model's frequency
  task automatic check_run(input bit want_pass);
    real expected, tolerance, error;
    expected  = expected_count(WINDOW);
    tolerance = count_tolerance(WINDOW);
    error     = run_count - expected;
    if (error < 0.0) error = -error;
    check(run_done === 1'b1, "done");
    check(run_pass === want_pass, "pass");
    check(run_period > 0.0 && error <= tolerance, "count");
  endtask

  // One line a case, PASS or FAIL with its figures
  task automatic report(input string name, input string figures);
    string verdict;
    verdict = "PASS";
    if (missed != "") begin
      verdict = "FAIL";
      figures = {figures, "  missed:", missed};
    end
    $display("%s  %-30s done %b pass %b count %4d  %s", verdict, name, run_done, run_pass,
             run_count, figures);
    missed = "";
  endtask

  function automatic string figures(input int window);
    if (run_period > 0.0)
      return $sformatf("expected %0.1f +/- %0.1f at %0.3f MHz", expected_count(window),
                       count_tolerance(window), 1.0e3 / run_period);
    return "no PH0 edges";
  endfunction

  task automatic set_limits(input int low, input int high);
    lim_lo = low[11:0];
    lim_hi = high[11:0];
  endtask

  // Limits 5 % around the count that a period gives
  task automatic set_limits_around(input real period);
    real expected;
    expected = (period > 0.0) ? WINDOW * REF_PERIOD / period : 0.0;
    set_limits($rtoi(0.95 * expected), $rtoi(1.05 * expected) + 1);
  endtask

  // ---- Cases ----------------------------------------------------------------

  real period;
  int  reference;

  initial begin
    // Reset from X, so that rst_n has a falling edge
    @(negedge clk_ref);
    rst_n = 1'b0;
    repeat (8) @(negedge clk_ref);
    rst_n = 1'b1;
    en    = 1'b1;
    settle_model(period);

    // Nominal
    set_limits_around(period);
    run(1'b0, period);
    check_run(1'b1);
    report("nominal, code 16", figures(WINDOW));

    // Limits at their ends
    set_limits(1, 4095);
    run(1'b0, period);
    check_run(1'b1);
    report("limits, reference run", figures(WINDOW));
    reference = run_count;

    set_limits(reference, 4095);
    run(1'b0, period);
    check_run(1'b1);
    check(run_count == reference, "repeat");
    report("count equal to lim_lo", figures(WINDOW));

    set_limits(1, reference);
    run(1'b0, period);
    check_run(1'b1);
    check(run_count == reference, "repeat");
    report("count equal to lim_hi", figures(WINDOW));

    set_limits(reference + 1, 4095);
    run(1'b0, period);
    check_run(1'b0);
    check(run_count == reference, "repeat");
    report("count one below lim_lo", figures(WINDOW));

    set_limits(1, reference - 1);
    run(1'b0, period);
    check_run(1'b0);
    check(run_count == reference, "repeat");
    report("count one above lim_hi", figures(WINDOW));

    // Abnormal phases
    set_limits_around(period);
    route = PH90_LOW;
    run(1'b0, period);
    check_run(1'b0);
    report("PH90 stuck low", figures(WINDOW));

    route = PH90_HIGH;
    run(1'b0, period);
    check_run(1'b0);
    report("PH90 stuck high", figures(WINDOW));

    route = REVERSED;
    measure_period(period);
    run(1'b0, period);
    check_run(1'b0);
    report("reversed phase order", figures(WINDOW));
    route = NORMAL;

    // Dead oscillator
    en = 1'b0;
    repeat (START_CYCLES) @(negedge clk_ref);
    set_limits(0, 4095);
    run(1'b0, 0.0);
    check(run_done === 1'b1, "done");
    check(run_pass === 1'b0, "pass");
    check(run_count === 12'd0, "count");
    report("dead oscillator, lim_lo 0", figures(WINDOW));
    en = 1'b1;

    // Count past the top
    code = 5'd31;
    settle_model(period);
    set_limits(1, 4095);
    run(1'b1, period);
    check(run_period > 0.0 && expected_count(LONG_WINDOW) >= 4096.0 + count_tolerance(LONG_WINDOW),
          "fast-enough");
    check(run_done === 1'b1, "done");
    check(run_pass === 1'b0, "pass");
    check(run_count === 12'd4095, "count");
    report("count past the top, code 31", figures(LONG_WINDOW));

    // Ends of the tuning range
    set_limits_around(period);
    run(1'b0, period);
    check_run(1'b1);
    report("nominal, code 31", figures(WINDOW));

    code = 5'd0;
    settle_model(period);
    set_limits_around(period);
    run(1'b0, period);
    check_run(1'b1);
    report("nominal, code 0", figures(WINDOW));

    // Passing run, then PH0 stopped
    code = 5'd16;
    settle_model(period);
    set_limits_around(period);
    run(1'b0, period);
    check_run(1'b1);
    report("before PH0 stop, code 16", figures(WINDOW));

    test_en = 1'b0;
    #1;
    check(done === 1'b0 && pass === 1'b0 && count === 12'd0, "clear");
    route = PH0_LOW;
    run(1'b0, 0.0);
    check(run_cleared, "stale");
    check(run_latency >= WINDOW + SETTLE, "early-done");
    check(run_done === 1'b1, "done");
    check(run_pass === 1'b0, "pass");
    check(run_count === 12'd0, "count");
    report("PH0 stopped after a pass", figures(WINDOW));
    route = NORMAL;

    $display("failures = %0d", failures);
    $finish;
  end

  // ---- Watchdog -------------------------------------------------------------

  initial begin
    #(SIM_LIMIT);
    $display("watchdog: no result after %0.0f us of simulated time", SIM_LIMIT / 1.0e3);
    $finish;
  end

endmodule
