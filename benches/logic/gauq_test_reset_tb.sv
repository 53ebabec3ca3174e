// ----------------------------------------------------------------------------
// gauq_test_reset_tb.sv  Reset test of gauq_test from unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gauq_test_reset_tb;

  // ---- Settings -------------------------------------------------------------

  localparam real REF_PERIOD    = 50.0;   // ns, clk_ref at 20 MHz
  localparam int  WINDOW        = 2000;
  localparam int  SETTLE        = 160;
  localparam int  START_CYCLES  = 400;    // 20 us for the model to start
  localparam real SCRAMBLE_STEP = 7.0;    // ns between random input values
  localparam real SIM_LIMIT     = 2.0e6;  // ns

  // ---- Oscillator model -----------------------------------------------------

  real        vdd  = 1.2;
  real        vss  = 0.0;
  logic       en   = 1'b0;
  logic [4:0] code = 5'd16;
  logic       osc_ph0, osc_ph90, osc_ph180, osc_ph270;

  gauq_model osc (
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

  // ---- Inputs ---------------------------------------------------------------

  // Every input starts unknown. Once live is set, the clocks come from the
  // 20 MHz reference and the model instead of the random drivers.
  logic        live = 1'b0;
  logic        clock = 1'b0;
  logic        clk_drive, ph0_drive, ph90_drive;
  logic        rst_n, test_en;
  logic [11:0] lim_lo, lim_hi;
  logic        clk_ref, ph0, ph90;

  always #(REF_PERIOD / 2.0) clock = ~clock;

  assign clk_ref = live ? clock : clk_drive;
  assign ph0     = live ? osc_ph0 : ph0_drive;
  assign ph90    = live ? osc_ph90 : ph90_drive;

  // ---- Test logic -----------------------------------------------------------

  logic        done, pass;
  logic [11:0] count;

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

  // ---- Random drive ---------------------------------------------------------

  int seed = 7331;

  function automatic logic random_bit();
    case ($unsigned($random(seed)) % 4)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // Every input but rst_n takes a random 0, 1, X or Z at each step
  task automatic scramble(input int steps);
    live = 1'b0;
    for (int step = 0; step < steps; step++) begin
      clk_drive  = random_bit();
      ph0_drive  = random_bit();
      ph90_drive = random_bit();
      test_en    = random_bit();
      for (int i = 0; i < 12; i++) begin
        lim_lo[i] = random_bit();
        lim_hi[i] = random_bit();
      end
      #(SCRAMBLE_STEP);
    end
  endtask

  // Defined inputs and running clocks, with rst_n still low
  task automatic define_inputs();
    test_en = 1'b0;
    lim_lo  = 12'd1;
    lim_hi  = 12'd4095;
    live    = 1'b1;
  endtask

  task automatic wait_done();
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < WINDOW + SETTLE + 16) begin
      @(negedge clock);
      cycles++;
    end
  endtask

  // ---- Checks ---------------------------------------------------------------

  int unknowns = 0;

  task automatic check_point(input string name);
    logic [13:0] outputs;
    int          seen;
    outputs = {done, pass, count};
    seen    = 0;
    for (int i = 0; i < 14; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen++;
    unknowns += seen;
    $display("%s  %-40s done %b pass %b count %h  unknown bits %0d", (seen == 0) ? "PASS" : "FAIL",
             name, done, pass, count, seen);
  endtask

  // ---- Sequence -------------------------------------------------------------

  initial begin
    // Reset with every input unknown or random
    #10;
    en = 1'b1;
    #10;
    rst_n = 1'b0;
    #1;
    check_point("reset, inputs X");
    for (int part = 0; part < 4; part++) begin
      scramble(50);
      check_point($sformatf("reset, random inputs, step %0d", 50 * (part + 1)));
    end

    // Release on a clk_ref fall with test_en low
    define_inputs();
    repeat (START_CYCLES) @(negedge clock);
    check_point("reset, inputs defined");
    rst_n = 1'b1;
    @(negedge clock);
    check_point("released, test_en low");

    // One run after the release
    test_en = 1'b1;
    repeat (100) @(negedge clock);
    check_point("run, window open");
    wait_done();
    check_point("run, done");
    test_en = 1'b0;
    #1;
    check_point("test_en dropped");

    // Reset in the middle of a run
    @(negedge clock);
    test_en = 1'b1;
    repeat (1000) @(negedge clock);
    rst_n = 1'b0;
    scramble(100);
    check_point("reset mid-run, random inputs");

    // Release with test_en already high, which starts a run
    define_inputs();
    test_en = 1'b1;
    repeat (8) @(negedge clock);
    rst_n = 1'b1;
    @(negedge clock);
    check_point("released, test_en high");
    wait_done();
    check_point("run from release, done");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // ---- Watchdog -------------------------------------------------------------

  initial begin
    #(SIM_LIMIT);
    $display("watchdog: no result after %0.0f us of simulated time", SIM_LIMIT / 1.0e3);
    $finish;
  end

endmodule
