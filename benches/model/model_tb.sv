// ----------------------------------------------------------------------------
// model_tb.sv  Model bench: running frequency and amplitude of I
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb #(
    parameter int    CODE        = 16,
    parameter real   TAU1_NS     = 23.6,
    parameter real   TAU2_NS     = 21.4,
    parameter int    CODE_REF    = 16,
    parameter real   LOSS1       = 0.009,
    parameter real   TAUD1_NS    = 1.25,
    parameter real   TAUZ1_NS    = 0.0,
    parameter real   LOSS2       = 0.048,
    parameter real   TAUD2_NS    = 0.0,
    parameter real   TAUZ2_NS    = 1.34,
    parameter real   GAIN_Q      = 0.966,
    parameter real   TAUC_NS     = 3.4,
    parameter real   SQ_DELAY_NS = 8.0,
    parameter        PAIR1_TABLE = "",
    parameter        PAIR2_TABLE = "",
    parameter real   PAIR1_SPAN  = 1.0,
    parameter real   PAIR2_SPAN  = 1.0,
    parameter real   SEED_V      = 0.002,
    parameter int    SETTLE      = 60,   // PH0 cycles before the windows
    parameter int    WINDOW      = 10,   // PH0 cycles in each window
    parameter real   MAX_GROWTH_PCT = 0.05
);

  logic       en;
  logic [4:0] code;
  logic       ph0, ph90, ph180, ph270;
  real        vdd, vss;

  gauq_model #(
      .TAU1_NS    (TAU1_NS),
      .TAU2_NS    (TAU2_NS),
      .CODE_REF   (CODE_REF),
      .LOSS1      (LOSS1),
      .TAUD1_NS   (TAUD1_NS),
      .TAUZ1_NS   (TAUZ1_NS),
      .LOSS2      (LOSS2),
      .TAUD2_NS   (TAUD2_NS),
      .TAUZ2_NS   (TAUZ2_NS),
      .GAIN_Q     (GAIN_Q),
      .TAUC_NS    (TAUC_NS),
      .SQ_DELAY_NS(SQ_DELAY_NS),
      .PAIR1_TABLE(PAIR1_TABLE),
      .PAIR2_TABLE(PAIR2_TABLE),
      .PAIR1_SPAN (PAIR1_SPAN),
      .PAIR2_SPAN (PAIR2_SPAN),
      .BIAS_NS    (0.0),
      .SEED_V     (SEED_V),
      .STEP_NS    (0.1)
  ) dut (
      .VDD  (vdd),
      .VSS  (vss),
      .EN   (en),
      .CODE4(code[4]),
      .CODE3(code[3]),
      .CODE2(code[2]),
      .CODE1(code[1]),
      .CODE0(code[0]),
      .PH0  (ph0),
      .PH90 (ph90),
      .PH180(ph180),
      .PH270(ph270)
  );

  // ---- Amplitude of I over each window ---------------------------------------
  int  cycles;
  real window_start, high, low, amplitude[2];

  always @(dut.i_v) begin
    if (dut.i_v > high) high = dut.i_v;
    if (dut.i_v < low) low = dut.i_v;
  end

  always @(posedge ph0) begin
    cycles++;
    if (cycles == SETTLE + WINDOW) amplitude[0] = (high - low) / 2.0;
    if (cycles == SETTLE + 2 * WINDOW) amplitude[1] = (high - low) / 2.0;
    if (cycles == SETTLE || cycles == SETTLE + WINDOW) begin
      high = -1.0;
      low  = 1.0;
    end
    if (cycles == SETTLE + WINDOW) window_start = $realtime;
  end

  // ---- Waveforms of the last window ----------------------------------------------
  // For the sections' second calibration, every 0.5 ns
  int wave;

  initial wave = $fopen("model_wave.dat", "w");

  always #0.5 begin
    if (cycles >= SETTLE + WINDOW && cycles < SETTLE + 2 * WINDOW)
      $fwrite(wave, "%.4f %.6e %.6e\n", $realtime, dut.i_v, dut.q_v);
  end

  // ---- Run ------------------------------------------------------------------------
  real frequency, growth;

  initial begin
    vdd    = 1.2;
    vss    = 0.0;
    code   = CODE[4:0];
    en     = 1'b0;
    cycles = 0;
    high   = -1.0;
    low    = 1.0;
    #100 en = 1'b1;

    wait (cycles == SETTLE + 2 * WINDOW);

    frequency = 1e3 * WINDOW / ($realtime - window_start);
    growth    = 100.0 * (amplitude[1] / amplitude[0] - 1.0) / WINDOW;
    $display("model_freq_mhz = %.5f", frequency);
    $display("model_amp_i_mv = %.4f", 1e3 * amplitude[1]);
    $display("model_growth_pct = %.5f", growth);
    $fclose(wave);

    // A loop still growing or decaying has not reached its amplitude
    if (growth > MAX_GROWTH_PCT || growth < -MAX_GROWTH_PCT) begin
      $display("model_tb: envelope still moves by %.3f %%/cycle", growth);
      $fatal(1);
    end
    $finish;
  end

  // A model that never reaches its windows has failed
  initial begin
    #2_000_000;
    $display("model_tb: no oscillation within 2 ms");
    $fatal(1);
  end

endmodule
