// Tap hand-off at the ends of the fine range, with the correction learned at each tap boundary.
`timescale 1ps/1ps
module micskew_handoff (
  input  logic        lclk,
  input  logic        reset_n,
  input  logic        late_sync,
  input  logic [3:0]  tap_q,
  input  logic [5:0]  fine_q,
  input  logic [7:0]  count_q,
  input  logic [5:0]  k_q,
  input  logic        k_cal_q,

  // sequencer and calibration
  input  logic        tracking,
  input  logic        tracking_next,   // still tracking after this update, with no preset
  input  logic        preset,
  input  logic        check_passed,

  // tracking
  input  logic [5:0]  fine_step,
  input  logic        acted,
  input  logic        lock_q,
  input  logic        reversal,
  input  logic [1:0]  reversals_q,
  input  logic [1:0]  reversals_inc,
  input  logic [5:0]  turn0_q,
  input  logic [5:0]  turn1_q,
  input  logic [5:0]  turn2_q,
  input  logic [5:0]  turn3_q,
  input  logic [5:0]  recent0,
  input  logic [5:0]  recent1,
  input  logic [5:0]  recent2,
  input  logic [5:0]  recent3,
  input  logic [5:0]  recent4,

  output logic        handoff_up,
  output logic        handoff_down,
  output logic [5:0]  handoff_fine,    // fine code after the hand-off
  output logic [5:0]  handoff_step,    // fine codes of the boundary in the direction of the decision
  output logic [74:0] adjust_table     // corrections of boundaries 14 to 0
);

  localparam logic [5:0] FINE_HIGH = 6'd55;
  localparam logic [5:0] FINE_LOW  = 6'd8;
  localparam logic [5:0] K_RESET   = 6'd15;
  localparam logic [5:0] K_MIN     = 6'd8;
  localparam logic [5:0] K_MAX     = 6'd40;
  localparam logic signed [7:0] LEARN_MIN    = 8'sd4;   // settling error that is learned, half codes
  localparam logic [7:0]        LEARN_WINDOW = 8'd64;   // updates after a hand-off in which it is judged

  logic step_up;

  assign step_up = !late_sync;

  // CORRECTION TABLE
  // Each tap boundary of the band keeps the step it showed last, as a correction to k, so a
  // boundary whose step differs from the calibrated one is crossed right the second time.
  logic signed [4:0] adjust_q [0:14];
  logic signed [4:0] adjust_up, adjust_down, adjust_learn;
  logic [3:0]        learn_boundary_q, learn_boundary_d;
  logic              learn_write;
  logic signed [4:0] learn_value;

  // The table is read in a process, not in a function, because a simulator re-evaluates a
  // function in a continuous assignment only when its arguments change.
  always_comb begin
    adjust_up    = 5'sd0;
    adjust_down  = 5'sd0;
    adjust_learn = 5'sd0;
    for (int i = 0; i < 15; i++) begin
      if (tap_q == 4'(i))
        adjust_up = adjust_q[i];
      if (tap_q == 4'(i + 1))
        adjust_down = adjust_q[i];
      if (learn_boundary_q == 4'(i))
        adjust_learn = adjust_q[i];
    end
  end

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < 15; i++)
        adjust_q[i] <= 5'sd0;
    end else if (preset || check_passed) begin
      for (int i = 0; i < 15; i++)
        adjust_q[i] <= 5'sd0;
    end else if (learn_write) begin
      for (int i = 0; i < 15; i++)
        if (learn_boundary_q == 4'(i))
          adjust_q[i] <= learn_value;
    end

  for (genvar i = 0; i < 15; i++) begin : table_out
    assign adjust_table[5 * i +: 5] = adjust_q[i];
  end

  // STEPS
  function automatic logic [5:0] k_with(input logic [5:0] k, input logic signed [4:0] adjust);
    logic signed [7:0] sum;
    sum = $signed({2'b00, k}) + 8'(adjust);
    k_with = sum < $signed({2'b00, K_MIN}) ? K_MIN : sum > $signed({2'b00, K_MAX}) ? K_MAX : sum[5:0];
  endfunction

  // The steps are registered, so they lag the tap, k and the table by one update. Three
  // decisions are ignored after every tap move, calibration and preset, so only a hand-off
  // right after a correction is written could use the step from before the write.
  logic [5:0] k_up_q, k_down_q;

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      k_up_q   <= K_RESET;
      k_down_q <= K_RESET;
    end else begin
      k_up_q   <= k_with(k_q, adjust_up);
      k_down_q <= k_with(k_q, adjust_down);
    end

  // HAND-OFF
  // Without a calibrated k a hand-off would move the phase by an unknown step.
  // The shift cannot leave the code range, because k_up_q and k_down_q lie in 8 to 40.
  assign handoff_up   = k_cal_q && step_up && fine_step >= FINE_HIGH && tap_q != 4'd15;
  assign handoff_down = k_cal_q && !step_up && fine_step <= FINE_LOW && tap_q != 4'd0;
  assign handoff_fine = handoff_up ? fine_step - k_up_q : fine_step + k_down_q;
  assign handoff_step = step_up ? k_up_q : k_down_q;

  // JUDGEMENT
  function automatic logic signed [7:0] turn_change(input logic [5:0] later, input logic [5:0] earlier);
    turn_change = later > earlier ? $signed({2'b00, later - earlier}) : $signed({2'b00, earlier - later});
  endfunction

  logic              learn_armed_q, learn_armed_d;   // a hand-off from a still dither waits for its settling
  logic              learn_up_q, learn_up_d;
  logic [6:0]        learn_expect_q, learn_expect_d;  // lock point the shift predicts, half codes
  logic              handed;
  logic signed [7:0] settle_half;
  logic signed [6:0] settle, adjusted;

  assign handed = acted && (handoff_up || handoff_down);

  // Settling error of the hand-off under judgement, in half codes and in codes rounded away from zero
  assign settle_half = $signed({1'b0, {1'b0, fine_q} + {1'b0, turn0_q}}) - $signed({1'b0, learn_expect_q});
  assign settle      = 7'((settle_half + (settle_half < 0 ? -8'sd1 : 8'sd1)) / 8'sd2);
  assign adjusted    = 7'(adjust_learn) + (learn_up_q ? -settle : settle);
  assign learn_value = adjusted > 7'sd15 ? 5'sd15 : adjusted < -7'sd16 ? -5'sd16 : adjusted[4:0];

  always_comb begin
    learn_armed_d    = learn_armed_q;
    learn_up_d       = learn_up_q;
    learn_boundary_d = learn_boundary_q;
    learn_expect_d   = learn_expect_q;
    learn_write      = 1'b0;

    if (tracking) begin
      if (count_q >= LEARN_WINDOW)
        learn_armed_d = 1'b0;

      // Judge the hand-off by the first swing after it, at least three reversals on, that
      // is still over two cycles. Only a hand-off from a dither still over three cycles is
      // armed, so the drift of a ramp is not learned as a step error.
      if (acted && learn_armed_q && reversal && reversals_q >= 2'd2 && !handed
          && turn_change(fine_q, turn1_q) <= 8'sd1 && turn_change(turn0_q, turn2_q) <= 8'sd1
          && turn_change(turn1_q, turn3_q) <= 8'sd1) begin
        learn_armed_d = 1'b0;
        learn_write   = settle_half >= LEARN_MIN || settle_half <= -LEARN_MIN;
      end

      // From a still two-code dither the hand-off fires as the lock point passes the
      // code next to the hand-off point, which is then the best estimate of it.
      if (handed) begin
        learn_armed_d    = lock_q && reversals_inc == 2'd3 && recent0 == recent2 && recent1 == recent3
                           && recent2 == recent4;
        learn_up_d       = step_up;
        learn_boundary_d = step_up ? tap_q : tap_q - 4'd1;
        learn_expect_d   = step_up ? {handoff_fine, 1'b0} - 7'd2 : {handoff_fine, 1'b0} + 7'd2;
      end
    end

    if (!tracking_next)
      learn_armed_d = 1'b0;
  end

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      learn_armed_q    <= 1'b0;
      learn_up_q       <= 1'b0;
      learn_boundary_q <= 4'd0;
      learn_expect_q   <= 7'd0;
    end else begin
      learn_armed_q    <= learn_armed_d;
      learn_up_q       <= learn_up_d;
      learn_boundary_q <= learn_boundary_d;
      learn_expect_q   <= learn_expect_d;
    end

endmodule
