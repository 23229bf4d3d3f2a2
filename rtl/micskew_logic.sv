// Loop sequencer, band search, calibration, tracking and registers of the micskew DLL.
`timescale 1ps/1ps
module micskew_logic (
  input  logic        lclk,
  input  logic        rst_n,      // asserted asynchronously, released through two flops on lclk
  input  logic        late,       // sampler decision from pd; synchronised inside by two flops
  input  logic        ref_alive,  // from the ref_alive leaf; 1 while the reference toggles
  input  logic        reg_we,
  input  logic [6:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [1:0]  band,
  output logic [3:0]  tap,
  output logic [5:0]  fine,
  output logic        upd,        // high for the lclk low phase after any code change (codes change at posedge lclk)
  output logic        lock,
  output logic        lol
);

  // REGISTER ADDRESSES
  localparam logic [6:0] ADDR_CTRL     = 7'h00;
  localparam logic [6:0] ADDR_STATUS   = 7'h01;
  localparam logic [6:0] ADDR_PRESET   = 7'h02;
  localparam logic [6:0] ADDR_CODES    = 7'h03;
  localparam logic [6:0] ADDR_LOCK_CFG = 7'h04;
  localparam logic [6:0] ADDR_CAL      = 7'h05;
  localparam logic [6:0] ADDR_PRESET_K = 7'h06;

  // LOOP CONSTANTS
  localparam logic [5:0] FINE_START  = 6'd32;
  localparam logic [5:0] FINE_HIGH   = 6'd55;
  localparam logic [5:0] FINE_LOW    = 6'd8;
  localparam logic [5:0] FINE_MAX    = 6'd63;
  localparam logic [5:0] K_RESET     = 6'd15;
  localparam logic [5:0] K_MIN       = 6'd8;
  localparam logic [5:0] K_MAX       = 6'd40;
  localparam logic [1:0] LATENCY     = 2'd3;   // updates from a code change to the decision that sees it
  localparam logic [2:0] RUN_OVERRIDE = 3'd6;  // acted decisions of one sign that end the locked skipping
  localparam logic signed [7:0] SWING_MAX = 8'sd5;  // widest swing of a settled bang-bang cycle
  localparam logic [5:0] FLOOR       = 6'd3;   // lowest position a search may end at
  localparam logic signed [7:0] STRAY_MAX = 8'sd3;  // codes outside the locked centre that clear lock
  localparam logic [7:0] SETTLE_TIME = 8'd16;  // updates for the dividers after reset
  localparam logic [7:0] DWELL       = 8'd4;   // search updates per position
  localparam logic [3:0] LIMIT_HOLD  = 4'd12;  // updates at 0 or 63 that fail a calibration
  localparam logic [7:0] CAL_TIMEOUT = 8'd120; // updates allowed for one calibration point
  localparam logic [4:0] WINDOW_MAX  = 5'd31;  // longest dither cycle accepted
  localparam logic signed [7:0] LEARN_MIN = 8'sd4;  // settling error that is learned, half codes
  localparam logic [7:0] LEARN_WINDOW = 8'd64;      // updates after a hand-off in which it is judged
  localparam logic [7:0] CHECK_MAX   = 8'd8;   // quarter codes the check mean may differ from f1
  localparam logic [7:0] LOCK_COUNT_MIN = 8'd8;
  localparam logic [7:0] LOSS_COUNT_MIN = 8'd24;

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    SEARCH = 3'd2,
    CAL_F1 = 3'd3,
    CAL_F2 = 3'd4,
    TRACK  = 3'd5,
    FAIL   = 3'd6,
    CAL_CHECK = 3'd7
  } state_t;

  // RESET SYNCHRONISER
  logic reset_meta, reset_n;

  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // DECISION SYNCHRONISER
  logic late_meta, late_sync;

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      late_meta <= 1'b0;
      late_sync <= 1'b0;
    end else begin
      late_meta <= late;
      late_sync <= late_meta;
    end

  // REFERENCE PRESENCE
  // Both flops clear asynchronously while ref_alive is low, so the logic holds in
  // restart for two updates after the reference returns.
  logic alive_rst_n, alive_meta, alive_sync;
  assign alive_rst_n = rst_n & ref_alive;

  always_ff @(posedge lclk or negedge alive_rst_n)
    if (!alive_rst_n) begin
      alive_meta <= 1'b0;
      alive_sync <= 1'b0;
    end else begin
      alive_meta <= 1'b1;
      alive_sync <= alive_meta;
    end

  // CONFIGURATION REGISTERS
  logic        enable_q, mon_enable_q, mon_mode_q;
  logic [11:0] preset_q;     // band, tap, fine
  logic [6:0]  preset_k_q;   // valid, k
  logic [5:0]  preset_k;
  logic        preset_k_usable;
  logic [7:0]  lock_count_q;
  logic [7:0]  loss_count_q;
  logic        restart_req, preset_req;

  assign restart_req = reg_we && reg_addr == ADDR_CTRL && reg_wdata[1];
  assign preset_req  = reg_we && reg_addr == ADDR_CTRL && reg_wdata[2];
  assign preset_k        = preset_k_q[5:0];
  assign preset_k_usable = preset_k_q[6] && preset_k >= K_MIN && preset_k <= K_MAX;

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      enable_q     <= 1'b1;
      mon_enable_q <= 1'b0;
      mon_mode_q   <= 1'b0;
      preset_q     <= {2'd0, 4'd0, FINE_START};
      preset_k_q   <= 7'd0;
      lock_count_q <= LOCK_COUNT_MIN;
      loss_count_q <= LOSS_COUNT_MIN;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable_q     <= reg_wdata[0];
          mon_enable_q <= reg_wdata[3];
          mon_mode_q   <= reg_wdata[4];
        end
        ADDR_PRESET:   preset_q <= reg_wdata[11:0];
        ADDR_PRESET_K: preset_k_q <= reg_wdata[6:0];
        // Counts below the floors let the loop restart on sampler noise or lock too early.
        ADDR_LOCK_CFG: begin
          lock_count_q <= reg_wdata[7:0] < LOCK_COUNT_MIN ? LOCK_COUNT_MIN : reg_wdata[7:0];
          loss_count_q <= reg_wdata[15:8] < LOSS_COUNT_MIN ? LOSS_COUNT_MIN : reg_wdata[15:8];
        end
        default: ;
      endcase
    end

  // LOOP STATE
  state_t      state_q, state_d;
  logic [1:0]  band_q, band_d;
  logic [3:0]  tap_q, tap_d;
  logic [5:0]  fine_q, fine_d;
  logic [5:0]  k_q, k_d;
  logic        cal_fail_q, cal_fail_d;
  logic        lock_q, lock_d;
  logic        lol_q, lol_d;
  logic [7:0]  count_q, count_d;         // settle, dwell, calibration or hand-off time
  logic        seen_early_q, seen_early_d;
  logic [1:0]  ignore_q, ignore_d;       // decisions still to ignore after a move
  logic        dir_valid_q, dir_valid_d;
  logic        dir_up_q, dir_up_d;
  logic [1:0]  reversals_q, reversals_d;
  logic [7:0]  since_move_q, since_move_d;
  logic [7:0]  run_q, run_d;             // decisions of one sign
  logic        run_late_q, run_late_d;
  logic [3:0]  limit_q, limit_d;
  logic        window_q, window_d;
  logic [10:0] sum_q, sum_d;
  logic [4:0]  samples_q, samples_d;
  logic [7:0]  f1_q, f1_d;               // quarter codes
  logic [3:0]  cal_tap_q, cal_tap_d;
  logic        cal_down_q, cal_down_d;
  logic        f1_pending_q, f1_pending_d;  // the divider result is f1
  logic        mean_wait_q, mean_wait_d;    // f2 in the divider
  logic        k_cal_q, k_cal_d;            // k calibrated since reset
  logic [1:0]  skip_q, skip_d;              // locked decisions still to skip after a fine move
  logic [1:0]  edge_run_q, edge_run_d;      // decisions of one sign that saw the code at or past the edge of the swing
  logic [1:0]  pinned_q, pinned_d;          // decisions pushing past a band end, saturating at L
  logic [5:0]  turn0_q, turn0_d;            // fine codes at the last five reversals, turn0 the latest
  logic [5:0]  turn1_q, turn1_d;
  logic [5:0]  turn2_q, turn2_d;
  logic [5:0]  turn3_q, turn3_d;
  logic [5:0]  turn4_q, turn4_d;
  logic [2:0]  moves_q, moves_d;            // acted decisions of one sign, saturating
  logic        refine_q, refine_d;          // search for the transition in the band of the range shift
  logic        refine_up_q, refine_up_d;
  logic        probe_q, probe_d;            // the first dwell of that search reads its direction
  logic        cal_wait_q, cal_wait_d;      // a preset without k calibrates at its first reversal
  logic        retried_q, retried_d;        // the search has run again after a failed calibration
  logic [5:0]  k_found_q, k_found_d;        // k from f1 and f2, taken when the check passes
  logic        changed_q;
  logic [5:0]  fine_previous_q;          // fine code one update back
  logic [5:0]  fine_seen_q;              // fine code seen by the present decision
  logic        acted;
  logic signed [7:0] asked;              // code the present decision asks for, less the moves in flight
  logic signed [7:0] follow;             // codes the locked centre has followed a run of gated moves
  logic        learn_armed_q, learn_armed_d;   // a hand-off from a still dither waits for its settling
  logic        learn_up_q, learn_up_d;
  logic [3:0]  learn_boundary_q, learn_boundary_d;
  logic [6:0]  learn_expect_q, learn_expect_d;  // lock point the shift predicts, half codes
  logic        learn_write;
  logic signed [4:0] learn_value;
  logic        adjust_clear;

  // STEP ARITHMETIC
  logic       step_up;
  logic [5:0] fine_step;
  logic       reversal, peak;
  logic [1:0] reversals_inc;

  assign step_up       = !late_sync;
  assign fine_step     = step_up ? (fine_q == FINE_MAX ? FINE_MAX : fine_q + 6'd1)
                                 : (fine_q == 6'd0 ? 6'd0 : fine_q - 6'd1);
  assign reversal      = dir_valid_q && (dir_up_q != step_up);
  assign peak          = reversal && dir_up_q;
  assign reversals_inc = (reversal && reversals_q != 2'd3) ? reversals_q + 2'd1 : reversals_q;

  // DITHER MEAN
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
  logic [12:0] division_q;   // partial remainder, then dividend bits giving way to quotient bits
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

  assign k_diff  = cal_down_q ? $signed({2'b00, mean_quarter}) - $signed({2'b00, f1_q})
                              : $signed({2'b00, f1_q}) - $signed({2'b00, mean_quarter});
  assign k_round = (k_diff + 10'sd2) >>> 2;

  logic       k_valid;
  logic [5:0] k_value;

  assign k_valid = k_round >= $signed({4'd0, K_MIN}) && k_round <= $signed({4'd0, K_MAX});
  assign k_value = k_round[5:0];

  // RANGE SHIFT
  // Band that leaves three taps on either side of a position
  function automatic logic [1:0] band_for(input logic [5:0] place);
    band_for = place < 6'd13 ? 2'd0 : place < 6'd23 ? 2'd1 : place < 6'd33 ? 2'd2 : 2'd3;
  endfunction

  logic [5:0] position, preset_position;
  logic [1:0] shift_band, preset_band;
  logic [3:0] shift_tap, preset_tap;

  assign position        = 6'd10 * {4'd0, band_q} + {2'd0, tap_q};
  assign shift_band      = band_for(position);
  assign shift_tap       = 4'(position - 6'd10 * {4'd0, shift_band});
  assign preset_position = 6'd10 * {4'd0, preset_q[11:10]} + {2'd0, preset_q[9:6]};
  assign preset_band     = band_for(preset_position);
  assign preset_tap      = 4'(preset_position - 6'd10 * {4'd0, preset_band});

  // HAND-OFF ARITHMETIC
  logic [6:0] fine_minus_k, fine_plus_k;

  assign fine_minus_k = {1'b0, fine_step} - {1'b0, k_q};
  assign fine_plus_k  = {1'b0, fine_step} + {1'b0, k_q};

  logic [5:0] fine_down_k, fine_up_k;  // saturated

  assign fine_down_k = fine_minus_k[6] ? 6'd0 : fine_minus_k[5:0];
  assign fine_up_k   = fine_plus_k[6] ? FINE_MAX : fine_plus_k[5:0];

  // HAND-OFF CORRECTION
  // Each tap boundary of the band keeps the step it showed last, as a correction to k, so a
  // boundary whose step differs from the calibrated one is crossed right the second time.
  logic signed [4:0] adjust_q [0:14];

  logic signed [4:0] adjust_up, adjust_down, adjust_learn;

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

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < 15; i++)
        adjust_q[i] <= 5'sd0;
    end else if (adjust_clear) begin
      for (int i = 0; i < 15; i++)
        adjust_q[i] <= 5'sd0;
    end else if (learn_write) begin
      for (int i = 0; i < 15; i++)
        if (learn_boundary_q == 4'(i))
          adjust_q[i] <= learn_value;
    end

  // Settling error of the hand-off under judgement, in half codes and in codes rounded away from zero
  logic signed [7:0] settle_half;
  logic signed [6:0] settle, adjusted;

  assign settle_half = $signed({1'b0, {1'b0, fine_q} + {1'b0, turn0_q}}) - $signed({1'b0, learn_expect_q});
  assign settle      = 7'((settle_half + (settle_half < 0 ? -8'sd1 : 8'sd1)) / 8'sd2);
  assign adjusted    = 7'(adjust_learn) + (learn_up_q ? -settle : settle);
  assign learn_value = adjusted > 7'sd15 ? 5'sd15 : adjusted < -7'sd16 ? -5'sd16 : adjusted[4:0];

  // CALIBRATION DIRECTION
  logic f1_below_half;

  assign f1_below_half = sum_next < {1'b0, samples_next, 5'd0};

  // LOCKED DITHER
  logic [5:0] swing_centre;
  logic       swing_narrow;

  assign swing_centre = 6'(({1'b0, fine_q} + {1'b0, turn0_q} + {6'd0, step_up}) >> 1);
  assign swing_narrow = turn_change(fine_q, turn0_q) <= SWING_MAX;

  // Shift a reversal code with the hand-off, saturated
  function automatic logic [5:0] shift_code(input logic [5:0] code, input logic up, input logic [5:0] amount);
    logic [6:0] raised;
    raised = {1'b0, code} + {1'b0, amount};
    if (up)
      shift_code = raised > 7'd63 ? FINE_MAX : 6'(raised);
    else
      shift_code = code < amount ? 6'd0 : code - amount;
  endfunction

  // The locked centre is the span of the last three reversal codes, a whole dither cycle,
  // widened on both sides by the largest change between reversals of one kind over two
  // cycles, and in the direction of a run by its gated moves. A ramp near the rate the gated
  // moves can follow runs up to six moves between reversals and can turn within a cycle.
  // A step from a still dither clears lock four codes after the override has ended the
  // skipping, and one wrong decision moves only one reversal code.
  function automatic logic signed [7:0] turn_change(input logic [5:0] later, input logic [5:0] earlier);
    turn_change = later > earlier ? $signed({2'b00, later - earlier}) : $signed({2'b00, earlier - later});
  endfunction

  function automatic logic signed [7:0] larger(input logic signed [7:0] first, input logic signed [7:0] second);
    larger = first > second ? first : second;
  endfunction

  function automatic logic [5:0] larger_code(input logic [5:0] first, input logic [5:0] second);
    larger_code = first > second ? first : second;
  endfunction

  function automatic logic [5:0] smaller_code(input logic [5:0] first, input logic [5:0] second);
    smaller_code = first < second ? first : second;
  endfunction

  logic signed [7:0] turn_drift;  // largest change between reversals of one kind over two cycles
  logic [5:0] recent0, recent1, recent2, recent3, recent4;  // reversal codes with this update's reversal

  assign recent0 = reversal ? fine_q : turn0_q;
  assign recent1 = reversal ? turn0_q : turn1_q;
  assign recent2 = reversal ? turn1_q : turn2_q;
  assign recent3 = reversal ? turn2_q : turn3_q;
  assign recent4 = reversal ? turn3_q : turn4_q;

  assign turn_drift = larger(larger(turn_change(turn0_q, turn2_q), turn_change(turn1_q, turn3_q)),
                             turn_change(turn2_q, turn4_q));

  // Edges of the swing, from the last two reversals of each kind
  logic [5:0] edge_high, edge_low;
  logic       seen_out, code_out;

  assign edge_high = larger_code(larger_code(turn0_q, turn1_q), larger_code(turn2_q, turn3_q));
  assign edge_low  = smaller_code(smaller_code(turn0_q, turn1_q), smaller_code(turn2_q, turn3_q));
  assign seen_out  = step_up ? fine_seen_q >= edge_high : fine_seen_q <= edge_low;
  assign code_out  = step_up ? fine_q >= edge_high : fine_q <= edge_low;

  // Two wrong decisions in a row near the lock point would take the code past the swing, so
  // in a still dither a move that continues past its edge waits until three decisions of one
  // sign, skipped ones included, have seen the code there. Further moves then follow the run
  // at once, so a step still clears lock in time. A drifting lock point is not held.
  logic [1:0] edge_run_next;
  logic       held;

  assign edge_run_next = !seen_out ? 2'd0
                       : (edge_run_q != 2'd0 && run_late_q == late_sync) ? (edge_run_q == 2'd3 ? 2'd3 : edge_run_q + 2'd1)
                       : 2'd1;
  assign held          = lock_q && dir_valid_q && !reversal && turn_drift <= 8'sd1 && code_out && edge_run_next != 2'd3;

  function automatic logic stray_of(input logic signed [7:0] level, input logic [5:0] turn0, input logic [5:0] turn1,
                                    input logic [5:0] turn2, input logic [5:0] turn3, input logic [5:0] turn4,
                                    input logic up, input logic signed [7:0] followed);
    logic signed [7:0] low, high, drift;
    low   = $signed({2'b00, turn0 < turn1 ? turn0 : turn1});
    low   = $signed({2'b00, turn2}) < low ? $signed({2'b00, turn2}) : low;
    high  = $signed({2'b00, turn0 > turn1 ? turn0 : turn1});
    high  = $signed({2'b00, turn2}) > high ? $signed({2'b00, turn2}) : high;
    drift = larger(larger(turn_change(turn0, turn2), turn_change(turn1, turn3)), turn_change(turn2, turn4));
    stray_of = level + STRAY_MAX + (up ? 8'sd0 : followed) < low - drift
            || level > high + drift + STRAY_MAX + (up ? followed : 8'sd0);
  endfunction

  // BAND ENDS
  logic pushed_out;  // the decision asks for a code past the end of the band

  assign pushed_out = step_up ? tap_q == 4'd15 && fine_q == FINE_MAX : tap_q == 4'd0 && fine_q == 6'd0;

  // SEQUENCER
  logic       cal_begin;        // calibrate at the present position, re-expressed first
  logic       cal_start;        // calibrate at cal_start_tap of band_d
  logic [3:0] cal_start_tap;
  logic       cal_failed;       // a calibration point or its check failed
  logic       check_match;

  assign check_match = (mean_quarter > f1_q ? mean_quarter - f1_q : f1_q - mean_quarter) <= CHECK_MAX;

  always_comb begin
    state_d      = state_q;
    band_d       = band_q;
    tap_d        = tap_q;
    fine_d       = fine_q;
    k_d          = k_q;
    cal_fail_d   = cal_fail_q;
    lock_d       = lock_q;
    lol_d        = lol_q;
    count_d      = count_q;
    seen_early_d = seen_early_q;
    ignore_d     = ignore_q;
    dir_valid_d  = dir_valid_q;
    dir_up_d     = dir_up_q;
    reversals_d  = reversals_q;
    since_move_d = since_move_q;
    run_d        = run_q;
    run_late_d   = run_late_q;
    limit_d      = limit_q;
    window_d     = window_q;
    sum_d        = sum_q;
    samples_d    = samples_q;
    f1_d         = f1_q;
    cal_tap_d    = cal_tap_q;
    cal_down_d   = cal_down_q;
    f1_pending_d = f1_pending_q;
    k_cal_d      = k_cal_q;
    k_found_d    = k_found_q;
    skip_d       = skip_q;
    edge_run_d   = 2'd0;
    pinned_d     = 2'd0;
    turn0_d      = turn0_q;
    turn1_d      = turn1_q;
    turn2_d      = turn2_q;
    turn3_d      = turn3_q;
    turn4_d      = turn4_q;
    moves_d      = moves_q;
    refine_d     = refine_q;
    refine_up_d  = refine_up_q;
    probe_d      = probe_q;
    cal_wait_d   = cal_wait_q;
    retried_d    = retried_q;
    learn_armed_d    = learn_armed_q;
    learn_up_d       = learn_up_q;
    learn_boundary_d = learn_boundary_q;
    learn_expect_d   = learn_expect_q;
    learn_write      = 1'b0;
    adjust_clear     = 1'b0;
    mean_wait_d  = 1'b0;
    divide_start = 1'b0;
    acted        = 1'b0;
    asked        = $signed({2'b00, fine_q});
    follow       = 8'sd0;
    cal_begin    = 1'b0;
    cal_start    = 1'b0;
    cal_start_tap = tap_q;
    cal_failed   = 1'b0;

    // f1 is written one update after its division ends, well before f2 can be taken.
    if (f1_pending_q && divide_left_q == 3'd0) begin
      f1_d         = mean_quarter;
      f1_pending_d = 1'b0;
    end

    if (!alive_sync || restart_req) begin
      state_d    = SETTLE;
      band_d     = 2'd0;
      tap_d      = 4'd0;
      fine_d     = FINE_START;
      count_d    = 8'd0;
      cal_fail_d = 1'b0;
      lock_d     = 1'b0;
      lol_d      = lol_q || (lock_q && !alive_sync);
      refine_d   = 1'b0;
      cal_wait_d = 1'b0;
      retried_d  = 1'b0;
    end else if (!enable_q) begin
      state_d    = IDLE;
      lock_d     = 1'b0;
    end else if (preset_req) begin
      state_d      = TRACK;
      {band_d, tap_d, fine_d} = preset_q;
      adjust_clear = 1'b1;
      cal_fail_d   = 1'b0;
      lock_d       = 1'b0;
      skip_d       = 2'd0;
      ignore_d     = LATENCY;
      dir_valid_d  = 1'b0;
      reversals_d  = 2'd0;
      since_move_d = 8'd0;
      run_d        = 8'd0;
      refine_d     = 1'b0;
      retried_d    = 1'b0;
      turn0_d      = fine_d;
      turn1_d      = fine_d;
      turn2_d      = fine_d;
      turn3_d      = fine_d;
      turn4_d      = fine_d;
      // A preset without a usable k calibrates at its first reversal, and lock waits for that.
      cal_wait_d   = !preset_k_usable;
      // With k the preset tracks at once, so it enters in the band that leaves room either side.
      if (preset_k_usable) begin
        band_d  = preset_band;
        tap_d   = preset_tap;
        k_d     = preset_k;
        k_cal_d = 1'b1;
      end
    end else begin
      case (state_q)
        IDLE: begin
          state_d    = SETTLE;
          count_d    = 8'd0;
          cal_fail_d = 1'b0;
          refine_d   = 1'b0;
          cal_wait_d = 1'b0;
          retried_d  = 1'b0;
        end

        SETTLE: begin
          band_d  = 2'd0;
          tap_d   = 4'd0;
          fine_d  = FINE_START;
          count_d = count_q + 8'd1;
          if (count_q == SETTLE_TIME - 8'd1) begin
            state_d      = SEARCH;
            count_d      = 8'd0;
            seen_early_d = 1'b0;
          end
        end

        // The decision read at the end of a dwell is the first one that saw this position.
        // A transition below the floor leaves no room for drift, so the search forgets the
        // early decisions and goes on to the next period.
        SEARCH: begin
          count_d = count_q + 8'd1;
          if (count_q == DWELL - 8'd1) begin
            count_d = 8'd0;
            // A band is not exactly ten taps long, so after a range shift that changes the
            // band the search reads the decision at the new tap and steps toward the transition.
            if (refine_q) begin
              probe_d = 1'b0;
              if (probe_q)
                refine_up_d = step_up;
              if (!probe_q && step_up != refine_up_q) begin
                cal_start     = 1'b1;
                cal_start_tap = refine_up_q ? tap_q : tap_q + 4'd1;
              end else if (refine_up_d ? tap_q == 4'd15 : tap_q == 4'd0) begin
                cal_start     = 1'b1;
              end else begin
                tap_d = refine_up_d ? tap_q + 4'd1 : tap_q - 4'd1;
              end
            end else if (seen_early_q && late_sync && position >= FLOOR) begin
              cal_begin = 1'b1;
            end else begin
              seen_early_d = !late_sync || (seen_early_q && position >= FLOOR);
              if (tap_q != 4'd15) begin
                tap_d = tap_q + 4'd1;
              end else if (band_q != 2'd3) begin
                band_d = band_q + 2'd1;
                tap_d  = 4'd6;
              end else begin
                state_d    = FAIL;
                cal_fail_d = 1'b1;
              end
            end
          end
        end

        CAL_F1, CAL_F2, CAL_CHECK: begin
          // The codes hold while f2 or the check is divided, and the decisions of those
          // updates are dropped.
          if (mean_wait_q) begin
            mean_wait_d = 1'b1;
            if (divide_left_q == 3'd0 && !f1_pending_q) begin
              mean_wait_d = 1'b0;
              if (state_q == CAL_F2) begin
                if (!k_valid) begin
                  cal_failed = 1'b1;
                end else begin
                  // Back to the found tap, where the mean must come out at f1 again.
                  state_d     = CAL_CHECK;
                  k_found_d   = k_value;
                  tap_d       = cal_tap_q;
                  fine_d      = 6'((f1_q + 8'd2) >> 2);
                  ignore_d    = LATENCY;
                  dir_valid_d = 1'b0;
                  reversals_d = 2'd0;
                  window_d    = 1'b0;
                  limit_d     = 4'd0;
                  count_d     = 8'd0;
                end
              end else if (check_match) begin
                state_d      = TRACK;
                k_d          = k_found_q;
                k_cal_d      = 1'b1;
                adjust_clear = 1'b1;
                retried_d    = 1'b0;
                ignore_d     = 2'd0;
                dir_valid_d  = 1'b0;
                reversals_d  = 2'd0;
                since_move_d = 8'd0;
                run_d        = 8'd0;
                skip_d       = 2'd0;
                turn0_d      = fine_q;
                turn1_d      = fine_q;
                turn2_d      = fine_q;
                turn3_d      = fine_q;
                turn4_d      = fine_q;
              end else begin
                // The lock point moved during calibration, so k cannot be trusted.
                cal_begin = 1'b1;
              end
            end
          end else begin
            count_d = count_q + 8'd1;
            if (ignore_q != 2'd0) begin
              ignore_d = ignore_q - 2'd1;
            end else begin
              fine_d      = fine_step;
              dir_valid_d = 1'b1;
              dir_up_d    = step_up;
              reversals_d = reversals_inc;
              limit_d     = (fine_step == 6'd0 || fine_step == FINE_MAX) ? limit_q + 4'd1 : 4'd0;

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
                window_d     = 1'b0;
                dir_valid_d  = 1'b0;
                reversals_d  = 2'd0;
                ignore_d     = LATENCY;
                count_d      = 8'd0;
                divide_start = 1'b1;
                if (state_q == CAL_F1) begin
                  // Step toward the middle of the fine range, so f2 stays inside the
                  // tracking range whichever way the found tap sits in its band.
                  state_d      = CAL_F2;
                  f1_pending_d = 1'b1;
                  cal_down_d   = tap_q == 4'd15 || (f1_below_half && tap_q != 4'd0);
                  if (cal_down_d) begin
                    tap_d  = tap_q - 4'd1;
                    fine_d = fine_up_k;
                  end else begin
                    tap_d  = tap_q + 4'd1;
                    fine_d = fine_down_k;
                  end
                end else begin
                  mean_wait_d = 1'b1;
                end
              end
            end

            if (count_q == CAL_TIMEOUT || limit_q == LIMIT_HOLD)
              cal_failed = 1'b1;
          end
        end

        TRACK: begin
          run_late_d   = late_sync;
          run_d        = lock_q ? 8'd0
                       : (run_q != 8'd0 && run_late_q == late_sync) ? (run_q == 8'hff ? run_q : run_q + 8'd1) : 8'd1;
          since_move_d = since_move_q == 8'hff ? since_move_q : since_move_q + 8'd1;
          count_d      = count_q == 8'hff ? count_q : count_q + 8'd1;
          if (count_q >= LEARN_WINDOW)
            learn_armed_d = 1'b0;
          if (lock_q && ignore_q == 2'd0)
            edge_run_d = edge_run_next;

          if (ignore_q != 2'd0) begin
            ignore_d = ignore_q - 2'd1;
          // Only acted decisions count toward the override. Counting the skipped ones
          // too lets the return from one overshoot fire the next, a six-code cycle.
          end else if (lock_q && skip_q != 2'd0 && moves_q < RUN_OVERRIDE) begin
            skip_d = skip_q - 2'd1;
          end else if (!held) begin
            acted       = 1'b1;
            moves_d     = reversal || !dir_valid_q ? 3'd1 : (moves_q == 3'd7 ? moves_q : moves_q + 3'd1);
            fine_d      = fine_step;
            dir_valid_d = 1'b1;
            dir_up_d    = step_up;
            reversals_d = reversals_inc;
            skip_d      = lock_q ? LATENCY - 2'd1 : 2'd0;
            turn0_d     = recent0;
            turn1_d     = recent1;
            turn2_d     = recent2;
            turn3_d     = recent3;
            turn4_d     = recent4;

            // Without a calibrated k a hand-off would move the phase by an unknown step.
            // The shift cannot leave the code range, because k_up_q and k_down_q lie in 8 to 40.
            if (k_cal_q && step_up && fine_step >= FINE_HIGH && tap_q != 4'd15) begin
              tap_d  = tap_q + 4'd1;
              fine_d = fine_step - k_up_q;
            end else if (k_cal_q && !step_up && fine_step <= FINE_LOW && tap_q != 4'd0) begin
              tap_d  = tap_q - 4'd1;
              fine_d = fine_step + k_down_q;
            end

            // Judge the hand-off by the first swing after it, at least three reversals on, that
            // is still over two cycles. Only a hand-off from a dither still over three cycles is
            // armed, so the drift of a ramp is not learned as a step error.
            if (learn_armed_q && reversal && reversals_q >= 2'd2 && tap_d == tap_q
                && turn_change(fine_q, turn1_q) <= 8'sd1 && turn_change(turn0_q, turn2_q) <= 8'sd1
                && turn_change(turn1_q, turn3_q) <= 8'sd1) begin
              learn_armed_d = 1'b0;
              learn_write   = settle_half >= LEARN_MIN || settle_half <= -LEARN_MIN;
            end

            if (tap_d != tap_q) begin
              ignore_d         = LATENCY;
              skip_d           = 2'd0;
              reversals_d      = 2'd0;
              since_move_d     = 8'd0;
              // From a still two-code dither the hand-off fires as the lock point passes the
              // code next to the hand-off point, which is then the best estimate of it.
              learn_armed_d    = lock_q && reversals_inc == 2'd3 && turn0_d == turn2_d && turn1_d == turn3_d
                                 && turn2_d == turn4_d;
              count_d          = 8'd0;
              learn_up_d       = step_up;
              learn_boundary_d = step_up ? tap_q : tap_q - 4'd1;
              turn0_d          = shift_code(turn0_d, !step_up, step_up ? k_up_q : k_down_q);
              turn1_d          = shift_code(turn1_d, !step_up, step_up ? k_up_q : k_down_q);
              turn2_d          = shift_code(turn2_d, !step_up, step_up ? k_up_q : k_down_q);
              turn3_d          = shift_code(turn3_d, !step_up, step_up ? k_up_q : k_down_q);
              turn4_d          = shift_code(turn4_d, !step_up, step_up ? k_up_q : k_down_q);
              learn_expect_d   = step_up ? {fine_d, 1'b0} - 7'd2 : {fine_d, 1'b0} + 7'd2;
            end

            // Moves made since the code this decision saw are not evidence of where the
            // lock point lies. They are up to two codes when the override has ended the
            // skipping, and none in the two-code mode.
            asked = $signed({2'b00, fine_step}) - ($signed({2'b00, fine_q}) - $signed({2'b00, fine_seen_q}));

            // A ramp is followed one code every three updates, so the centre moves with every
            // gated move of a run. A step runs on after the override at a code an update.
            follow = reversal ? 8'sd0 : $signed({5'd0, moves_d > RUN_OVERRIDE ? RUN_OVERRIDE : moves_d});
          end

          // Lock asserts only at a reversal, where the two-code mode starts from the centre
          // of the plain bang-bang swing, so the update that asserts lock already holds the
          // locked code.
          if (cal_wait_q && acted && reversal) begin
            cal_begin = 1'b1;
            fine_d    = fine_step;
          end else if (!lock_q && acted && reversal && tap_d == tap_q && since_move_d >= lock_count_q
              && reversals_d >= 2'd2 && !cal_wait_q) begin
            lock_d  = 1'b1;
            lol_d   = 1'b0;
            fine_d  = swing_centre;
            skip_d  = LATENCY - 2'd1;
            // The locked swing counts as still from here. A swing wider than a settled
            // bang-bang cycle was still closing in, so its centre is no estimate of the lock
            // point and the swing itself is kept.
            turn0_d = swing_narrow ? swing_centre : recent0;
            turn1_d = swing_narrow ? swing_centre : recent1;
            turn2_d = swing_narrow ? swing_centre : recent0;
            turn3_d = swing_narrow ? swing_centre : recent1;
            turn4_d = swing_narrow ? swing_centre : recent0;
          // A hand-off lands on the shifted reversal codes by construction, so the stray is
          // judged only without one, against the codes before any shift. That keeps the
          // shift out of the stray logic.
          end else if (lock_q && acted && tap_d == tap_q && stray_of(asked, recent0, recent1, recent2, recent3, recent4, step_up, follow)) begin
            lock_d       = 1'b0;
            reversals_d  = 2'd0;
            since_move_d = 8'd0;
          end

          // A code at a band end cannot follow the lock point past it, and its locked centre
          // would follow the code. The locked dither there pushes past the end for at most
          // L - 1 decisions in a row, so L + 1 clear lock and the loss run takes over.
          if (ignore_q == 2'd0 && pushed_out) begin
            pinned_d = pinned_q == LATENCY ? pinned_q : pinned_q + 2'd1;
            if (lock_q && pinned_q == LATENCY) begin
              lock_d       = 1'b0;
              reversals_d  = 2'd0;
              since_move_d = 8'd0;
            end
          end

          // A long run of one sign is a reference step, a preset too far off or a false lock
          // point. It is counted only while lock is clear, so a locked loop follows a ramp
          // without restarting, and it goes on through hand-offs, which come every k updates
          // after a step.
          if (run_d >= loss_count_q) begin
            lock_d       = 1'b0;
            lol_d        = 1'b1;
            cal_begin    = 1'b0;
            cal_wait_d   = 1'b0;
            state_d      = SEARCH;
            band_d       = 2'd0;
            tap_d        = 4'd0;
            fine_d       = FINE_START;
            count_d      = 8'd0;
            seen_early_d = 1'b0;
            refine_d     = 1'b0;
          end
        end

        FAIL: begin
          cal_fail_d = 1'b1;
          lock_d     = 1'b0;
        end

        default: state_d = SETTLE;
      endcase

      // CALIBRATION ENTRY
      // Calibration starts in the band that leaves three taps on either side of the position.
      // When that changes the band, the search first finds the transition again in the new band.
      if (cal_begin) begin
        cal_wait_d = 1'b0;
        band_d     = shift_band;
        if (shift_band != band_q) begin
          state_d     = SEARCH;
          tap_d       = shift_tap;
          fine_d      = FINE_START;
          count_d     = 8'd0;
          refine_d    = 1'b1;
          probe_d     = 1'b1;
        end else begin
          cal_start     = 1'b1;
          cal_start_tap = shift_tap;
        end
      end

      if (cal_start) begin
        state_d     = CAL_F1;
        tap_d       = cal_start_tap;
        cal_tap_d   = cal_start_tap;
        refine_d    = 1'b0;
        ignore_d    = LATENCY;
        dir_valid_d = 1'b0;
        reversals_d = 2'd0;
        window_d    = 1'b0;
        limit_d     = 4'd0;
        count_d     = 8'd0;
        mean_wait_d = 1'b0;
      end

      // A failed calibration searches once more from band 0, because a reference step
      // during calibration can leave the lock point anywhere.
      if (cal_failed) begin
        mean_wait_d = 1'b0;
        if (retried_q) begin
          state_d    = FAIL;
          cal_fail_d = 1'b1;
        end else begin
          retried_d    = 1'b1;
          state_d      = SEARCH;
          band_d       = 2'd0;
          tap_d        = 4'd0;
          fine_d       = FINE_START;
          count_d      = 8'd0;
          seen_early_d = 1'b0;
          refine_d     = 1'b0;
        end
      end
    end

    if (state_d != TRACK || preset_req)
      learn_armed_d = 1'b0;
  end

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      fine_previous_q <= FINE_START;
      fine_seen_q     <= FINE_START;
    end else begin
      fine_previous_q <= fine_q;
      fine_seen_q     <= fine_previous_q;
    end

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      state_q      <= SETTLE;
      band_q       <= 2'd0;
      tap_q        <= 4'd0;
      fine_q       <= FINE_START;
      k_q          <= K_RESET;
      cal_fail_q   <= 1'b0;
      lock_q       <= 1'b0;
      lol_q        <= 1'b0;
      count_q      <= 8'd0;
      seen_early_q <= 1'b0;
      ignore_q     <= 2'd0;
      dir_valid_q  <= 1'b0;
      dir_up_q     <= 1'b0;
      reversals_q  <= 2'd0;
      since_move_q <= 8'd0;
      run_q        <= 8'd0;
      run_late_q   <= 1'b0;
      limit_q      <= 4'd0;
      window_q     <= 1'b0;
      sum_q        <= 11'd0;
      samples_q    <= 5'd0;
      f1_q         <= 8'd0;
      cal_tap_q    <= 4'd0;
      cal_down_q   <= 1'b0;
      f1_pending_q <= 1'b0;
      mean_wait_q  <= 1'b0;
      k_cal_q      <= 1'b0;
      skip_q       <= 2'd0;
      edge_run_q   <= 2'd0;
      pinned_q     <= 2'd0;
      turn0_q      <= FINE_START;
      turn1_q      <= FINE_START;
      turn2_q      <= FINE_START;
      turn3_q      <= FINE_START;
      turn4_q      <= FINE_START;
      moves_q      <= 3'd0;
      refine_q     <= 1'b0;
      refine_up_q  <= 1'b0;
      probe_q      <= 1'b0;
      cal_wait_q   <= 1'b0;
      retried_q    <= 1'b0;
      k_found_q    <= K_RESET;
      learn_armed_q    <= 1'b0;
      learn_up_q       <= 1'b0;
      learn_boundary_q <= 4'd0;
      learn_expect_q   <= 7'd0;
      changed_q    <= 1'b1;
    end else begin
      state_q      <= state_d;
      band_q       <= band_d;
      tap_q        <= tap_d;
      fine_q       <= fine_d;
      k_q          <= k_d;
      cal_fail_q   <= cal_fail_d;
      lock_q       <= lock_d;
      lol_q        <= lol_d;
      count_q      <= count_d;
      seen_early_q <= seen_early_d;
      ignore_q     <= ignore_d;
      dir_valid_q  <= dir_valid_d;
      dir_up_q     <= dir_up_d;
      reversals_q  <= reversals_d;
      since_move_q <= since_move_d;
      run_q        <= run_d;
      run_late_q   <= run_late_d;
      limit_q      <= limit_d;
      window_q     <= window_d;
      sum_q        <= sum_d;
      samples_q    <= samples_d;
      f1_q         <= f1_d;
      cal_tap_q    <= cal_tap_d;
      cal_down_q   <= cal_down_d;
      f1_pending_q <= f1_pending_d;
      mean_wait_q  <= mean_wait_d;
      k_cal_q      <= k_cal_d;
      skip_q       <= skip_d;
      edge_run_q   <= edge_run_d;
      pinned_q     <= pinned_d;
      turn0_q      <= turn0_d;
      turn1_q      <= turn1_d;
      turn2_q      <= turn2_d;
      turn3_q      <= turn3_d;
      turn4_q      <= turn4_d;
      moves_q      <= moves_d;
      refine_q     <= refine_d;
      refine_up_q  <= refine_up_d;
      probe_q      <= probe_d;
      cal_wait_q   <= cal_wait_d;
      retried_q    <= retried_d;
      k_found_q    <= k_found_d;
      learn_armed_q    <= learn_armed_d;
      learn_up_q       <= learn_up_d;
      learn_boundary_q <= learn_boundary_d;
      learn_expect_q   <= learn_expect_d;
      changed_q    <= {band_d, tap_d, fine_d} != {band_q, tap_q, fine_q};
    end

  // OUTPUTS
  // upd is gated by the low phase of lclk. changed_q only moves after a rising edge,
  // while the gate is already closed, so the pulse cannot glitch. changed_q resets
  // high because the line latches still hold the codes from before the reset.
  assign band = band_q;
  assign tap  = tap_q;
  assign fine = fine_q;
  assign upd  = changed_q & ~lclk;

  // alive_sync clears with ref_alive and stays low for two edges after the reference
  // returns, so lock cannot pulse and lol cannot drop before lock_q has been cleared.
  assign lock = lock_q & alive_sync;
  assign lol  = lol_q | ~ref_alive | (lock_q & ~alive_sync);

  // REGISTER READ
  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {11'd0, mon_mode_q, mon_enable_q, 2'b00, enable_q};
      ADDR_STATUS:   reg_rdata = {8'd0, 1'b0, state_q, ref_alive, cal_fail_q, lol, lock};
      ADDR_PRESET:   reg_rdata = {4'd0, preset_q};
      ADDR_CODES:    reg_rdata = {4'd0, band_q, tap_q, fine_q};
      ADDR_LOCK_CFG: reg_rdata = {loss_count_q, lock_count_q};
      ADDR_CAL:      reg_rdata = {f1_q, 1'b0, k_cal_q, k_q};
      ADDR_PRESET_K: reg_rdata = {9'd0, preset_k_q};
      default:       reg_rdata = 16'd0;
    endcase

endmodule
