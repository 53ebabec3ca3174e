// ----------------------------------------------------------------------------
// gauq_model.sv  Real-number model of the GAUQ clock macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gauq_model #(
    // Loop time constants at CODE_REF. tau1 and tau2 scale with 1/(N0 + CODE).
    // The defaults are the model bench's parameters at tt, code 16.
    parameter real   TAU1_NS      = 23.26,
    parameter real   TAU2_NS      = 21.42,
    parameter int    CODE_REF     = 16,
    parameter int    N0           = 6,
    // Each section's DC loss and its Z path's net lag (TAUD) or lead (TAUZ),
    // and the output conveyor's gain and lag, held over the codes
    parameter real   LOSS1        = 0.0148,
    parameter real   TAUD1_NS     = 0.0,
    parameter real   TAUZ1_NS     = 1.02,
    parameter real   LOSS2        = 0.0474,
    parameter real   TAUD2_NS     = 2.19,
    parameter real   TAUZ2_NS     = 0.0,
    parameter real   GAIN_Q       = 0.945,
    parameter real   TAUC_NS      = 2.96,
    // Follower pair tables, or without them p(v) = VSAT tanh(v / VSAT)
    parameter        PAIR1_TABLE  = "",
    parameter        PAIR2_TABLE  = "",
    parameter real   PAIR1_SPAN   = 1.0,
    parameter real   PAIR2_SPAN   = 1.0,
    parameter real   VSAT1_V      = 0.0605,
    parameter real   VSAT2_V      = 0.0695,
    // Squarers, bias and start-up
    parameter real   AUX_SHARE    = 0.036,
    parameter real   SQ_DELAY_NS  = 9.2,
    parameter real   DUTY_TAU_NS  = 1000.0,
    parameter real   BIAS_NS      = 1400.0,
    parameter real   SEED_V       = 0.02,
    parameter real   VDD_MIN      = 1.0,
    parameter real   STEP_NS      = 0.1
) (
    input  real  VDD,
    input  real  VSS,
    input  logic EN,
    input  logic CODE4,
    input  logic CODE3,
    input  logic CODE2,
    input  logic CODE1,
    input  logic CODE0,
    output logic PH0,
    output logic PH90,
    output logic PH180,
    output logic PH270
);

  localparam int TABLE_MAX = 512;

  // ---- Follower pair transfer -----------------------------------------------
  // A pair of X terminals in series carries a current that is linear in the
  // voltage across it only near zero. Each table holds that current from a DC
  // sweep of the conveyors, scaled to unit slope, so it reads in volts. Its
  // span stretches the table along both axes, to the compression that the
  // section shows at the running frequency.

  real pair_v[2][TABLE_MAX];
  real pair_g[2][TABLE_MAX];
  int  pair_n[2];

  task automatic load_table(input int index, input string path);
    int  file, count, status;
    real v, g;
    pair_n[index] = 0;
    if (path == "") return;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("gauq_model: cannot open %s", path);
      $fatal(1);
    end
    count = 0;
    while (!$feof(file) && count < TABLE_MAX) begin
      status = $fscanf(file, "%f %f\n", v, g);
      if (status == 2) begin
        pair_v[index][count] = v;
        pair_g[index][count] = g;
        count++;
      end else if (status != -1) begin
        $display("gauq_model: unreadable line in %s", path);
        $fatal(1);
      end
    end
    $fclose(file);
    if (count < 3) begin
      $display("gauq_model: %s holds %0d points", path, count);
      $fatal(1);
    end
    pair_n[index] = count;
  endtask

  function automatic real tanh_v(input real v, input real vsat);
    real e;
    e = $exp(2.0 * v / vsat);
    return vsat * (e - 1.0) / (e + 1.0);
  endfunction

  function automatic real pair(input int index, input real v);
    real span;
    span = (index == 0) ? PAIR1_SPAN : PAIR2_SPAN;
    return span * table_value(index, v / span);
  endfunction

  // Linear between table points, and flat past either end
  function automatic real table_value(input int index, input real v);
    int low, high, mid, last;
    if (pair_n[index] == 0) return tanh_v(v, (index == 0) ? VSAT1_V : VSAT2_V);
    last = pair_n[index] - 1;
    if (v <= pair_v[index][0]) return pair_g[index][0];
    if (v >= pair_v[index][last]) return pair_g[index][last];
    low  = 0;
    high = last;
    while (high - low > 1) begin
      mid = (low + high) / 2;
      if (pair_v[index][mid] <= v) low = mid;
      else high = mid;
    end
    return pair_g[index][low] + (pair_g[index][high] - pair_g[index][low]) *
        (v - pair_v[index][low]) / (pair_v[index][high] - pair_v[index][low]);
  endfunction

  initial begin
    load_table(0, PAIR1_TABLE);
    load_table(1, PAIR2_TABLE);
  end

  // ---- Enable and bias --------------------------------------------------------

  int  code;
  real scale;
  real tau1, tau2;
  real enabled_at;
  logic running;

  assign code  = int'({CODE4, CODE3, CODE2, CODE1, CODE0});
  assign scale = real'(N0 + CODE_REF) / real'(N0 + code);
  assign tau1  = TAU1_NS * scale;
  assign tau2  = TAU2_NS * scale;

  always @(posedge EN) enabled_at <= $realtime;

  assign running = EN && (VDD - VSS >= VDD_MIN);

  // ---- Loop -------------------------------------------------------------------
  // Voltages are taken from VREF. The all-pass section charges C1 through the
  // first follower pair, and ddcc1 forms Q = 2 VC - I behind its own lag. The
  // integrator discharges C2 through the second pair. Each Z current z
  // follows its pair through the net lag TAUD, and a lead TAUZ stands for a
  // zero in series with the capacitor.
  //
  //   TAUD1 dz1/dt = p1(I - VC) - z1,     tau1 dc1/dt = z1 - LOSS1 VC
  //   VC = c1 + TAUZ1 / tau1 z1
  //   TAUC dQ/dt   = GAIN_Q (2 VC - I) - Q
  //   TAUD2 dz2/dt = p2(Q) - z2,          tau2 dc2/dt = -z2 - LOSS2 I
  //   I = c2 - TAUZ2 / tau2 z2

  real i_v, q_v, vc_v;    // analog I, Q and VC
  real c1_v, c2_v;        // voltages on C1 and C2
  real z1, z2;            // Z currents, in volts of the pairs' unit slope
  real i_slope;           // dI/dt, for the squarer delay
  real trip_i, trip_q;    // squarer switching points from the duty loops
  real i_last;
  logic square_i, square_q;

  function automatic real follow(input real state, input real target, input real tau);
    if (tau <= 0.0) return target;
    return state + (1.0 - $exp(-STEP_NS / tau)) * (target - state);
  endfunction

  always #(STEP_NS) begin
    i_last = i_v;
    if (!running || $realtime - enabled_at < BIAS_NS) begin
      c1_v   = 0.0;
      c2_v   = SEED_V;
      z1     = 0.0;
      z2     = 0.0;
      q_v    = 0.0;
      trip_i = 0.0;
      trip_q = 0.0;
    end else begin
      // all-pass section
      z1   = follow(z1, pair(0, i_v - vc_v), TAUD1_NS);
      c1_v = c1_v + STEP_NS * (z1 - LOSS1 * vc_v) / tau1;
      q_v  = follow(q_v, GAIN_Q * (2.0 * vc_v - i_v), TAUC_NS);

      // integrator
      z2   = follow(z2, pair(1, q_v), TAUD2_NS);
      c2_v = c2_v - STEP_NS * (z2 + LOSS2 * i_v) / tau2;

      // duty loops hold each squarer at its input's mean
      trip_i = follow(trip_i, i_v + AUX_SHARE * q_v, DUTY_TAU_NS);
      trip_q = follow(trip_q, q_v, DUTY_TAU_NS);
    end
    vc_v    = c1_v + TAUZ1_NS / tau1 * z1;
    i_v     = c2_v - TAUZ2_NS / tau2 * z2;
    i_slope = (i_v - i_last) / STEP_NS;
  end

  // ---- Squarers ---------------------------------------------------------------
  // The squarer's mean delay from its input's crossing to its edges is
  // applied as a time shift of the input, because at the lowest frequencies
  // the duty loop's ripple moves both edges ahead of the crossing.

  real q_slope, q_last;

  always #(STEP_NS) begin
    q_slope = (q_v - q_last) / STEP_NS;
    q_last  = q_v;
  end

  always @* begin
    square_i = running && (i_v + AUX_SHARE * q_v - SQ_DELAY_NS * (i_slope + AUX_SHARE * q_slope) > trip_i);
    square_q = running && (q_v - SQ_DELAY_NS * q_slope > trip_q);
  end

  assign PH0   = square_i;
  assign PH180 = running && !square_i;
  assign PH90  = square_q;
  assign PH270 = running && !square_q;

  initial begin
    enabled_at = 0.0;
    i_v = 0.0;
    q_v = 0.0;
    vc_v = 0.0;
    c1_v = 0.0;
    c2_v = 0.0;
    z1 = 0.0;
    z2 = 0.0;
    i_slope = 0.0;
    q_slope = 0.0;
    q_last = 0.0;
    trip_i = 0.0;
    trip_q = 0.0;
  end

endmodule
