// Calibration of k from the dither means at two taps, with the mean divider and the check.
`timescale 1ps/1ps
module micskew_calibration (
  input  logic        lclk,
  input  logic        reset_n,

  // sequencer
  input  logic        calibrating,
  input  logic        at_f1,
  input  logic        at_f2,
  input  logic        preset,
  input  logic        cal_start,
  input  logic [3:0]  cal_start_tap,
  input  logic [3:0]  tap_q,
  input  logic [5:0]  fine_q,
  input  logic [7:0]  count_q,

  // registers
  input  logic [5:0]  preset_k,
  input  logic        preset_k_usable,

  // fine tracking
  input  logic [1:0]  ignore_q,
  input  logic [5:0]  fine_step,
  input  logic        peak,
  input  logic [1:0]  reversals_inc,

  output logic [5:0]  k_q,
  output logic        k_cal_q,         // k calibrated since reset
  output logic [7:0]  f1_q,            // quarter codes
  output logic [3:0]  cal_tap_q,
  output logic        cal_down_q,

  output logic [3:0]  cal_tap_next,
  output logic [5:0]  cal_fine_next,
  output logic [7:0]  cal_count_next,
  output logic        cal_stepping,    // the fine code tracks the decisions
  output logic        cal_close,       // a dither cycle closed
  output logic        f1_closed,
  output logic        cal_return,
  output logic        check_passed,
  output logic        check_failed,
  output logic        cal_failed       // a calibration point or its check failed
);

  localparam logic [5:0] FINE_MAX    = 6'd63;
  localparam logic [5:0] K_RESET     = 6'd15;
  localparam logic [5:0] K_MIN       = 6'd8;
  localparam logic [5:0] K_MAX       = 6'd40;
  localparam logic [3:0] LIMIT_HOLD  = 4'd12;  // updates at 0 or 63 that fail a calibration
  localparam logic [7:0] CAL_TIMEOUT = 8'd120; // updates allowed for one calibration point
  localparam logic [4:0] WINDOW_MAX  = 5'd31;  // longest dither cycle accepted
  localparam logic [7:0] CHECK_MAX   = 8'd8;   // quarter codes the check mean may differ from f1

  // DITHER MEAN
  logic        window_q, window_d;
  logic [10:0] sum_q, sum_d;
  logic [4:0]  samples_q, samples_d;
  logic [10:0] sum_next;
  logic [4:0]  samples_next;
  logic [12:0] mean_dividend;

  assign sum_next      = sum_q + {5'd0, fine_step};
  assign samples_next  = samples_q + 5'd1;
  assign mean_dividend = {sum_next, 2'b00} + {9'd0, samples_next[4:1]};

  // MEAN DIVIDER
  // Restoring division, two quotient bits an update, started when a dither window closes.
  // Every sample is at most 63, so the quotient stays below 256 and the division starts
  // at quotient bit 7 with the top five dividend bits as the partial remainder.
  logic        divide_start;
  logic [12:0] division_q;     // partial remainder, then dividend bits giving way to quotient bits
  logic [4:0]  divisor_q;
  logic [2:0]  divide_left_q;  // double steps still to run
  logic [7:0]  mean_quarter;

  function automatic logic [12:0] divide_step(input logic [12:0] division, input logic [4:0] divisor);
    logic [5:0] shifted;
    logic [4:0] reduced;  // exact whenever the divisor fits
    shifted = {division[12:8], division[7]};
    reduced = shifted[4:0] - divisor;
    divide_step = shifted >= {1'b0, divisor} ? {reduced, division[6:0], 1'b1}
                                             : {shifted[4:0], division[6:0], 1'b0};
  endfunction

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      division_q    <= 13'd0;
      divisor_q     <= 5'd0;
      divide_left_q <= 3'd0;
    end else if (divide_start) begin
      division_q    <= mean_dividend;
      divisor_q     <= samples_next;
      divide_left_q <= 3'd4;
    end else if (divide_left_q != 3'd0) begin
      division_q    <= divide_step(divide_step(division_q, divisor_q), divisor_q);
      divide_left_q <= divide_left_q - 3'd1;
    end

  assign mean_quarter = division_q[7:0];

  // CALIBRATED K
  logic signed [9:0] k_diff;
  logic signed [9:0] k_round;
  logic              k_valid;
  logic [5:0]        k_value;

  assign k_diff  = cal_down_q ? $signed({2'b00, mean_quarter}) - $signed({2'b00, f1_q})
                              : $signed({2'b00, f1_q}) - $signed({2'b00, mean_quarter});
  assign k_round = (k_diff + 10'sd2) >>> 2;
  assign k_valid = k_round >= $signed({4'd0, K_MIN}) && k_round <= $signed({4'd0, K_MAX});
  assign k_value = k_round[5:0];

  // STEP TO THE SECOND TAP
  logic [6:0] fine_minus_k, fine_plus_k;
  logic [5:0] fine_down_k, fine_up_k;  // saturated
  logic       f1_below_half;

  assign fine_minus_k  = {1'b0, fine_step} - {1'b0, k_q};
  assign fine_plus_k   = {1'b0, fine_step} + {1'b0, k_q};
  assign fine_down_k   = fine_minus_k[6] ? 6'd0 : fine_minus_k[5:0];
  assign fine_up_k     = fine_plus_k[6] ? FINE_MAX : fine_plus_k[5:0];
  assign f1_below_half = sum_next < {1'b0, samples_next, 5'd0};

  // CALIBRATION POINTS
  logic [3:0] limit_q, limit_d;
  logic [7:0] f1_d;
  logic [3:0] cal_tap_d;
  logic       cal_down_d;
  logic       f1_pending_q, f1_pending_d;  // the divider result is f1
  logic       mean_wait_q, mean_wait_d;    // f2 or the check in the divider
  logic [5:0] k_found_q, k_found_d;        // k from f1 and f2, taken when the check passes
  logic [5:0] k_d;
  logic       k_cal_d;
  logic       check_match;

  assign check_match  = (mean_quarter > f1_q ? mean_quarter - f1_q : f1_q - mean_quarter) <= CHECK_MAX;
  assign cal_stepping = calibrating && !mean_wait_q;

  always_comb begin
    limit_d        = limit_q;
    window_d       = window_q;
    sum_d          = sum_q;
    samples_d      = samples_q;
    f1_d           = f1_q;
    cal_tap_d      = cal_tap_q;
    cal_down_d     = cal_down_q;
    f1_pending_d   = f1_pending_q;
    mean_wait_d    = 1'b0;
    k_found_d      = k_found_q;
    k_d            = k_q;
    k_cal_d        = k_cal_q;
    divide_start   = 1'b0;
    cal_tap_next   = tap_q;
    cal_fine_next  = fine_q;
    cal_count_next = count_q;
    cal_close      = 1'b0;
    f1_closed      = 1'b0;
    cal_return     = 1'b0;
    check_passed   = 1'b0;
    check_failed   = 1'b0;
    cal_failed     = 1'b0;

    // f1 is written one update after its division ends, well before f2 can be taken.
    if (f1_pending_q && divide_left_q == 3'd0) begin
      f1_d         = mean_quarter;
      f1_pending_d = 1'b0;
    end

    if (preset && preset_k_usable) begin
      k_d     = preset_k;
      k_cal_d = 1'b1;
    end

    // The codes hold while f2 or the check is divided, and the decisions of those
    // updates are dropped.
    if (calibrating && mean_wait_q) begin
      mean_wait_d = 1'b1;
      if (divide_left_q == 3'd0 && !f1_pending_q) begin
        mean_wait_d = 1'b0;
        if (at_f2) begin
          if (!k_valid) begin
            cal_failed = 1'b1;
          end else begin
            // Back to the found tap, where the mean must come out at f1 again.
            cal_return     = 1'b1;
            k_found_d      = k_value;
            cal_tap_next   = cal_tap_q;
            cal_fine_next  = 6'((f1_q + 8'd2) >> 2);
            window_d       = 1'b0;
            limit_d        = 4'd0;
            cal_count_next = 8'd0;
          end
        end else if (check_match) begin
          check_passed = 1'b1;
          k_d          = k_found_q;
          k_cal_d      = 1'b1;
        end else begin
          check_failed = 1'b1;
        end
      end
    end else if (cal_stepping) begin
      cal_count_next = count_q + 8'd1;
      if (ignore_q == 2'd0) begin
        cal_fine_next = fine_step;
        limit_d       = (fine_step == 6'd0 || fine_step == FINE_MAX) ? limit_q + 4'd1 : 4'd0;

        if (window_q) begin
          sum_d     = sum_next;
          samples_d = samples_next;
        end else if (peak && reversals_inc >= 2'd2) begin
          window_d  = 1'b1;
          sum_d     = 11'd0;
          samples_d = 5'd0;
        end

        if (window_q && samples_q == WINDOW_MAX) begin
          cal_failed = 1'b1;
        end else if (window_q && peak) begin
          cal_close      = 1'b1;
          window_d       = 1'b0;
          cal_count_next = 8'd0;
          divide_start   = 1'b1;
          if (at_f1) begin
            // Step toward the middle of the fine range, so f2 stays inside the
            // tracking range whichever way the found tap sits in its band.
            f1_closed    = 1'b1;
            f1_pending_d = 1'b1;
            cal_down_d   = tap_q == 4'd15 || (f1_below_half && tap_q != 4'd0);
            if (cal_down_d) begin
              cal_tap_next  = tap_q - 4'd1;
              cal_fine_next = fine_up_k;
            end else begin
              cal_tap_next  = tap_q + 4'd1;
              cal_fine_next = fine_down_k;
            end
          end else begin
            mean_wait_d = 1'b1;
          end
        end
      end

      if (count_q == CAL_TIMEOUT || limit_q == LIMIT_HOLD)
        cal_failed = 1'b1;
    end

    if (cal_failed)
      mean_wait_d = 1'b0;
  end

  // A calibration start, decided in the sequencer, comes last.

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      limit_q      <= 4'd0;
      window_q     <= 1'b0;
      sum_q        <= 11'd0;
      samples_q    <= 5'd0;
      f1_q         <= 8'd0;
      cal_tap_q    <= 4'd0;
      cal_down_q   <= 1'b0;
      f1_pending_q <= 1'b0;
      mean_wait_q  <= 1'b0;
      k_found_q    <= K_RESET;
      k_q          <= K_RESET;
      k_cal_q      <= 1'b0;
    end else begin
      limit_q      <= cal_start ? 4'd0 : limit_d;
      window_q     <= window_d && !cal_start;
      sum_q        <= sum_d;
      samples_q    <= samples_d;
      f1_q         <= f1_d;
      cal_tap_q    <= cal_start ? cal_start_tap : cal_tap_d;
      cal_down_q   <= cal_down_d;
      f1_pending_q <= f1_pending_d;
      mean_wait_q  <= mean_wait_d && !cal_start;
      k_found_q    <= k_found_d;
      k_q          <= k_d;
      k_cal_q      <= k_cal_d;
    end

endmodule
