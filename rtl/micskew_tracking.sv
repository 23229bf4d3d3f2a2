// Fine tracking with hand-offs, lock, the locked dither and loss of lock.
`timescale 1ps/1ps
module micskew_tracking (
  input  logic        lclk,
  input  logic        reset_n,
  input  logic        late_sync,
  input  logic        alive_sync,
  input  logic        ref_alive,

  // sequencer
  input  logic [3:0]  tap_q,
  input  logic [5:0]  fine_q,
  input  logic [7:0]  count_q,
  input  logic        restart,
  input  logic        idle,
  input  logic        preset,
  input  logic [5:0]  preset_fine,
  input  logic        tracking,
  input  logic        failing,
  input  logic        cal_start,
  input  logic        cal_wait_q,
  input  logic        cal_fail_q,

  // registers
  input  logic [7:0]  lock_count_q,
  input  logic [7:0]  loss_count_q,

  // calibration
  input  logic        cal_stepping,
  input  logic        cal_close,
  input  logic        cal_return,
  input  logic        check_passed,

  // hand-off
  input  logic        handoff_up,
  input  logic        handoff_down,
  input  logic [5:0]  handoff_fine,
  input  logic [5:0]  handoff_step,

  output logic        lock,
  output logic        lol,
  output logic        lock_q,

  // fine tracking
  output logic [5:0]  fine_step,
  output logic [1:0]  ignore_q,        // decisions still to ignore after a move
  output logic        reversal,
  output logic        peak,
  output logic [1:0]  reversals_q,
  output logic [1:0]  reversals_inc,
  output logic        acted,
  output logic [5:0]  turn0_q,         // fine codes at the last five reversals, turn0 the latest
  output logic [5:0]  turn1_q,
  output logic [5:0]  turn2_q,
  output logic [5:0]  turn3_q,
  output logic [5:0]  recent0,         // reversal codes with this update's reversal
  output logic [5:0]  recent1,
  output logic [5:0]  recent2,
  output logic [5:0]  recent3,
  output logic [5:0]  recent4,

  output logic [3:0]  track_tap_next,
  output logic [5:0]  track_fine_next,
  output logic [7:0]  track_count_next,
  output logic        track_cal_begin,
  output logic        loss
);

  localparam logic [5:0] FINE_MAX     = 6'd63;
  localparam logic [5:0] FINE_START   = 6'd32;
  localparam logic [1:0] LATENCY      = 2'd3;   // updates from a code change to the decision that sees it
  localparam logic [2:0] RUN_OVERRIDE = 3'd6;   // acted decisions of one sign that end the locked skipping
  localparam logic signed [7:0] SWING_MAX = 8'sd5;  // widest swing of a settled bang-bang cycle
  localparam logic signed [7:0] STRAY_MAX = 8'sd3;  // codes outside the locked centre that clear lock

  // STEP AND REVERSALS
  logic       step_up;
  logic       dir_valid_q, dir_valid_d;
  logic       dir_up_q, dir_up_d;
  logic [1:0] ignore_d;
  logic [1:0] reversals_d;

  assign step_up       = !late_sync;
  assign fine_step     = step_up ? (fine_q == FINE_MAX ? FINE_MAX : fine_q + 6'd1)
                                 : (fine_q == 6'd0 ? 6'd0 : fine_q - 6'd1);
  assign reversal      = dir_valid_q && (dir_up_q != step_up);
  assign peak          = reversal && dir_up_q;
  assign reversals_inc = (reversal && reversals_q != 2'd3) ? reversals_q + 2'd1 : reversals_q;

  // LOCKED DITHER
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

  // Shift a reversal code with the hand-off, saturated
  function automatic logic [5:0] shift_code(input logic [5:0] code, input logic up, input logic [5:0] amount);
    logic [6:0] raised;
    raised = {1'b0, code} + {1'b0, amount};
    if (up)
      shift_code = raised > 7'd63 ? FINE_MAX : 6'(raised);
    else
      shift_code = code < amount ? 6'd0 : code - amount;
  endfunction

  logic [5:0] turn4_q;
  logic [5:0] turn0_d, turn1_d, turn2_d, turn3_d, turn4_d;
  logic [5:0] swing_centre;
  logic       swing_narrow;

  assign recent0 = reversal ? fine_q : turn0_q;
  assign recent1 = reversal ? turn0_q : turn1_q;
  assign recent2 = reversal ? turn1_q : turn2_q;
  assign recent3 = reversal ? turn2_q : turn3_q;
  assign recent4 = reversal ? turn3_q : turn4_q;

  assign swing_centre = 6'(({1'b0, fine_q} + {1'b0, turn0_q} + {6'd0, step_up}) >> 1);
  assign swing_narrow = turn_change(fine_q, turn0_q) <= SWING_MAX;

  // The locked centre is the span of the last three reversal codes, a whole dither cycle,
  // widened on both sides by the largest change between reversals of one kind over two
  // cycles, and in the direction of a run by its gated moves. A ramp near the rate the gated
  // moves can follow runs up to six moves between reversals and can turn within a cycle.
  // A step from a still dither clears lock four codes after the override has ended the
  // skipping, and one wrong decision moves only one reversal code.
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

  logic signed [7:0] turn_drift;  // largest change between reversals of one kind over two cycles

  assign turn_drift = larger(larger(turn_change(turn0_q, turn2_q), turn_change(turn1_q, turn3_q)),
                             turn_change(turn2_q, turn4_q));

  // Edges of the swing, from the last two reversals of each kind
  logic [5:0] fine_previous_q;  // fine code one update back
  logic [5:0] fine_seen_q;      // fine code seen by the present decision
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
  logic [1:0] edge_run_q, edge_run_d;  // decisions of one sign that saw the code at or past the edge of the swing
  logic [1:0] edge_run_next;
  logic       run_late_q, run_late_d;
  logic       held;

  assign edge_run_next = !seen_out ? 2'd0
                       : (edge_run_q != 2'd0 && run_late_q == late_sync) ? (edge_run_q == 2'd3 ? 2'd3 : edge_run_q + 2'd1)
                       : 2'd1;
  assign held          = lock_q && dir_valid_q && !reversal && turn_drift <= 8'sd1 && code_out && edge_run_next != 2'd3;

  // BAND ENDS
  logic pushed_out;  // the decision asks for a code past the end of the band

  assign pushed_out = step_up ? tap_q == 4'd15 && fine_q == FINE_MAX : tap_q == 4'd0 && fine_q == 6'd0;

  // NEXT STATE
  logic              lock_d;
  logic              lol_q, lol_d;
  logic [7:0]        since_move_q, since_move_d;
  logic [7:0]        run_q, run_d;             // decisions of one sign
  logic [1:0]        skip_q, skip_d;           // locked decisions still to skip after a fine move
  logic [1:0]        pinned_q, pinned_d;       // decisions pushing past a band end, saturating at L
  logic [2:0]        moves_q, moves_d;         // acted decisions of one sign, saturating
  logic              handed;
  logic signed [7:0] asked;                    // code the present decision asks for, less the moves in flight
  logic signed [7:0] follow;                   // codes the locked centre has followed a run of gated moves

  assign handed = handoff_up || handoff_down;

  always_comb begin
    lock_d           = lock_q;
    lol_d            = lol_q;
    ignore_d         = ignore_q;
    dir_valid_d      = dir_valid_q;
    dir_up_d         = dir_up_q;
    reversals_d      = reversals_q;
    since_move_d     = since_move_q;
    run_d            = run_q;
    run_late_d       = run_late_q;
    skip_d           = skip_q;
    edge_run_d       = 2'd0;
    pinned_d         = 2'd0;
    moves_d          = moves_q;
    turn0_d          = turn0_q;
    turn1_d          = turn1_q;
    turn2_d          = turn2_q;
    turn3_d          = turn3_q;
    turn4_d          = turn4_q;
    track_tap_next   = tap_q;
    track_fine_next  = fine_q;
    track_count_next = count_q;
    track_cal_begin  = 1'b0;
    loss             = 1'b0;
    acted            = 1'b0;
    asked            = $signed({2'b00, fine_q});
    follow           = 8'sd0;

    if (restart) begin
      lock_d = 1'b0;
      lol_d  = lol_q || (lock_q && !alive_sync);
    end

    if (idle || failing)
      lock_d = 1'b0;

    if (preset) begin
      lock_d       = 1'b0;
      skip_d       = 2'd0;
      ignore_d     = LATENCY;
      dir_valid_d  = 1'b0;
      reversals_d  = 2'd0;
      since_move_d = 8'd0;
      run_d        = 8'd0;
      turn0_d      = preset_fine;
      turn1_d      = preset_fine;
      turn2_d      = preset_fine;
      turn3_d      = preset_fine;
      turn4_d      = preset_fine;
    end

    // CALIBRATION
    if (cal_stepping) begin
      if (ignore_q != 2'd0) begin
        ignore_d = ignore_q - 2'd1;
      end else begin
        dir_valid_d = 1'b1;
        dir_up_d    = step_up;
        reversals_d = reversals_inc;
      end
      if (cal_close) begin
        dir_valid_d = 1'b0;
        reversals_d = 2'd0;
        ignore_d    = LATENCY;
      end
    end

    if (cal_return) begin
      ignore_d    = LATENCY;
      dir_valid_d = 1'b0;
      reversals_d = 2'd0;
    end

    if (check_passed) begin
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
    end

    // TRACKING
    if (tracking) begin
      run_late_d       = late_sync;
      run_d            = lock_q ? 8'd0
                       : (run_q != 8'd0 && run_late_q == late_sync) ? (run_q == 8'hff ? run_q : run_q + 8'd1) : 8'd1;
      since_move_d     = since_move_q == 8'hff ? since_move_q : since_move_q + 8'd1;
      track_count_next = count_q == 8'hff ? count_q : count_q + 8'd1;
      if (lock_q && ignore_q == 2'd0)
        edge_run_d = edge_run_next;

      if (ignore_q != 2'd0) begin
        ignore_d = ignore_q - 2'd1;
      // Only acted decisions count toward the override. Counting the skipped ones
      // too lets the return from one overshoot fire the next, a six-code cycle.
      end else if (lock_q && skip_q != 2'd0 && moves_q < RUN_OVERRIDE) begin
        skip_d = skip_q - 2'd1;
      end else if (!held) begin
        acted           = 1'b1;
        moves_d         = reversal || !dir_valid_q ? 3'd1 : (moves_q == 3'd7 ? moves_q : moves_q + 3'd1);
        track_fine_next = fine_step;
        dir_valid_d     = 1'b1;
        dir_up_d        = step_up;
        reversals_d     = reversals_inc;
        skip_d          = lock_q ? LATENCY - 2'd1 : 2'd0;
        turn0_d         = recent0;
        turn1_d         = recent1;
        turn2_d         = recent2;
        turn3_d         = recent3;
        turn4_d         = recent4;

        // A hand-off moves the stored reversal codes by its own step, so the locked centre
        // moves with the fine code.
        if (handed) begin
          track_tap_next   = handoff_up ? tap_q + 4'd1 : tap_q - 4'd1;
          track_fine_next  = handoff_fine;
          ignore_d         = LATENCY;
          skip_d           = 2'd0;
          reversals_d      = 2'd0;
          since_move_d     = 8'd0;
          track_count_next = 8'd0;
          turn0_d          = shift_code(recent0, !step_up, handoff_step);
          turn1_d          = shift_code(recent1, !step_up, handoff_step);
          turn2_d          = shift_code(recent2, !step_up, handoff_step);
          turn3_d          = shift_code(recent3, !step_up, handoff_step);
          turn4_d          = shift_code(recent4, !step_up, handoff_step);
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
        track_cal_begin = 1'b1;
        track_fine_next = fine_step;
      end else if (!lock_q && acted && reversal && !handed && since_move_d >= lock_count_q
          && reversals_d >= 2'd2 && !cal_wait_q) begin
        lock_d          = 1'b1;
        lol_d           = 1'b0;
        track_fine_next = swing_centre;
        skip_d          = LATENCY - 2'd1;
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
      end else if (lock_q && acted && !handed && stray_of(asked, recent0, recent1, recent2, recent3, recent4, step_up, follow)) begin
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
        loss            = 1'b1;
        lock_d          = 1'b0;
        lol_d           = 1'b1;
        track_cal_begin = 1'b0;
      end
    end
  end

  // A calibration start, decided in the sequencer, comes last.

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      lock_q          <= 1'b0;
      lol_q           <= 1'b0;
      ignore_q        <= 2'd0;
      dir_valid_q     <= 1'b0;
      dir_up_q        <= 1'b0;
      reversals_q     <= 2'd0;
      since_move_q    <= 8'd0;
      run_q           <= 8'd0;
      run_late_q      <= 1'b0;
      skip_q          <= 2'd0;
      edge_run_q      <= 2'd0;
      pinned_q        <= 2'd0;
      moves_q         <= 3'd0;
      turn0_q         <= FINE_START;
      turn1_q         <= FINE_START;
      turn2_q         <= FINE_START;
      turn3_q         <= FINE_START;
      turn4_q         <= FINE_START;
      fine_previous_q <= FINE_START;
      fine_seen_q     <= FINE_START;
    end else begin
      lock_q          <= lock_d;
      lol_q           <= lol_d;
      ignore_q        <= cal_start ? LATENCY : ignore_d;
      dir_valid_q     <= dir_valid_d && !cal_start;
      dir_up_q        <= dir_up_d;
      reversals_q     <= cal_start ? 2'd0 : reversals_d;
      since_move_q    <= since_move_d;
      run_q           <= run_d;
      run_late_q      <= run_late_d;
      skip_q          <= skip_d;
      edge_run_q      <= edge_run_d;
      pinned_q        <= pinned_d;
      moves_q         <= moves_d;
      turn0_q         <= turn0_d;
      turn1_q         <= turn1_d;
      turn2_q         <= turn2_d;
      turn3_q         <= turn3_d;
      turn4_q         <= turn4_d;
      fine_previous_q <= fine_q;
      fine_seen_q     <= fine_previous_q;
    end

  // PINS
  // alive_sync clears with ref_alive and stays low for two edges after the reference
  // returns, so lock cannot pulse and lol cannot drop before lock_q has been cleared.
  assign lock = lock_q & alive_sync;
  assign lol  = lol_q | ~ref_alive | (lock_q & ~alive_sync);

`ifndef SYNTHESIS
  // cal_fail is cleared by every way into the search, so lock cannot rise with it.
  // A reset still unknown before rst_n first falls is not judged.
  always @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
    end else if (reset_n === 1'b1) begin
      assert (!(lock_q && cal_fail_q))
        else $error("micskew assertion: lock asserted with cal_fail");
    end
`endif

endmodule
