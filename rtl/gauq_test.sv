// ----------------------------------------------------------------------------
// gauq_test.sv  GAUQ production test: edge count and phase order
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gauq_test #(
    parameter int WINDOW = 2000,  // clk_ref cycles the count window is open
    parameter int SETTLE = 160    // clk_ref cycles from window close to capture
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        ph0,
    input  logic        ph90,
    input  logic [11:0] lim_lo,
    input  logic [11:0] lim_hi,
    output logic        done,
    output logic        pass,
    output logic [11:0] count
);

  localparam int TIMER_BITS = $clog2(WINDOW + SETTLE + 1);

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    HOLD,
    DONE
  } state_t;

  // Every register clears while test_en is low, so each rise starts a fresh run
  logic clear_n;
  assign clear_n = rst_n & test_en;

  // ---- Reference domain -----------------------------------------------------

  // Clear release synchroniser
  logic arm_meta, arm;

  always_ff @(posedge clk_ref or negedge clear_n) begin
    if (!clear_n) begin
      arm_meta <= 1'b0;
      arm      <= 1'b0;
    end else begin
      arm_meta <= 1'b1;
      arm      <= arm_meta;
    end
  end

  // Window sequencer. The gate is a register of its own, because it feeds a
  // synchroniser and must not glitch whatever encoding synthesis picks.
  state_t                  state;
  logic   [TIMER_BITS-1:0] timer;
  logic                    gate;

  always_ff @(posedge clk_ref or negedge clear_n) begin
    if (!clear_n) begin
      state <= IDLE;
      timer <= '0;
      gate  <= 1'b0;
    end else begin
      case (state)
        IDLE:
        if (arm) begin
          state <= OPEN;
          timer <= '0;
          gate  <= 1'b1;
        end
        OPEN:
        if (timer == TIMER_BITS'(WINDOW - 1)) begin
          state <= HOLD;
          timer <= '0;
          gate  <= 1'b0;
        end else begin
          timer <= timer + 1'b1;
        end
        HOLD:
        if (timer == TIMER_BITS'(SETTLE - 1)) begin
          state <= DONE;
        end else begin
          timer <= timer + 1'b1;
        end
        default: state <= DONE;
      endcase
    end
  end

  // ---- PH0 domain -------------------------------------------------------------

  // Window gate synchroniser
  logic gate_meta, gate_ph0;

  always_ff @(posedge ph0 or negedge clear_n) begin
    if (!clear_n) begin
      gate_meta <= 1'b0;
      gate_ph0  <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_ph0  <= gate_meta;
    end
  end

  // Edge count, saturating with a sticky overflow
  logic [11:0] edges;
  logic        overflow;

  always_ff @(posedge ph0 or negedge clear_n) begin
    if (!clear_n) begin
      edges    <= '0;
      overflow <= 1'b0;
    end else if (gate_ph0) begin
      if (&edges) overflow <= 1'b1;
      else edges <= edges + 1'b1;
    end
  end

  // PH90 low at each PH0 rise
  logic rise_checked, rise_error;

  always_ff @(posedge ph0 or negedge clear_n) begin
    if (!clear_n) begin
      rise_checked <= 1'b0;
      rise_error   <= 1'b0;
    end else if (gate_ph0) begin
      rise_checked <= 1'b1;
      rise_error   <= rise_error | ph90;
    end
  end

  // PH90 high at each PH0 fall
  logic fall_checked, fall_error;

  always_ff @(negedge ph0 or negedge clear_n) begin
    if (!clear_n) begin
      fall_checked <= 1'b0;
      fall_error   <= 1'b0;
    end else if (gate_ph0) begin
      fall_checked <= 1'b1;
      fall_error   <= fall_error | ~ph90;
    end
  end

  // ---- Results, back in the reference domain ---------------------------------

  // The PH0-domain results are static by the end of HOLD, so a two-stage
  // capture of the bus cannot tear it.
  localparam int RESULT_BITS = 17;

  logic [RESULT_BITS-1:0] result_ph0, result_meta, result_ref;

  assign result_ph0 = {overflow, rise_checked, rise_error, fall_checked, fall_error, edges};

  always_ff @(posedge clk_ref or negedge clear_n) begin
    if (!clear_n) begin
      result_meta <= '0;
      result_ref  <= '0;
    end else begin
      result_meta <= result_ph0;
      result_ref  <= result_meta;
    end
  end

  // Verdict
  logic [11:0] sampled;
  logic [11:0] floor_count;
  logic        checks_ran, errors, in_limits;

  assign sampled     = result_ref[11:0];
  assign floor_count = (lim_lo == 12'd0) ? 12'd1 : lim_lo;
  assign checks_ran  = result_ref[15] & result_ref[13];
  assign errors      = result_ref[16] | result_ref[14] | result_ref[12];
  assign in_limits   = (sampled >= floor_count) && (sampled <= lim_hi);

  always_ff @(posedge clk_ref or negedge clear_n) begin
    if (!clear_n) begin
      done  <= 1'b0;
      pass  <= 1'b0;
      count <= '0;
    end else if (state == DONE && !done) begin
      done  <= 1'b1;
      pass  <= checks_ran & ~errors & in_limits;
      count <= sampled;
    end
  end

endmodule
