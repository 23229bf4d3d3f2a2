// Loop sequencer with the band search, the range shift and the code registers.
`timescale 1ps/1ps
module micskew_sequencer (
  input  logic        lclk,
  input  logic        reset_n,
  input  logic        late_sync,
  input  logic        alive_sync,

  // registers
  input  logic        enable_q,
  input  logic        restart_req,
  input  logic        preset_req,
  input  logic [11:0] preset_q,
  input  logic        preset_k_usable,

  // calibration
  input  logic [3:0]  cal_tap_next,
  input  logic [5:0]  cal_fine_next,
  input  logic [7:0]  cal_count_next,
  input  logic        f1_closed,       // f1 taken, on to f2
  input  logic        cal_return,      // f2 taken, back to the found tap
  input  logic        check_passed,
  input  logic        check_failed,
  input  logic        cal_failed,

  // tracking
  input  logic [3:0]  track_tap_next,
  input  logic [5:0]  track_fine_next,
  input  logic [7:0]  track_count_next,
  input  logic        track_cal_begin, // first reversal of a preset without k
  input  logic        loss,

  output logic [2:0]  state_q,
  output logic [1:0]  band_q,
  output logic [3:0]  tap_q,
  output logic [5:0]  fine_q,
  output logic [7:0]  count_q,         // settle, dwell, calibration or hand-off time
  output logic        refine_q,        // search for the transition in the band of the range shift
  output logic        cal_fail_q,
  output logic        cal_wait_q,      // a preset without k calibrates at its first reversal
  output logic        upd,

  // decoded for the other blocks
  output logic        restart,
  output logic        idle,
  output logic        preset,
  output logic        calibrating,
  output logic        at_f1,
  output logic        at_f2,
  output logic        tracking,
  output logic        failing,
  output logic        cal_start,
  output logic [3:0]  cal_start_tap,
  output logic        tracking_next
);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] SETTLE    = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] CAL_F1    = 3'd3;
  localparam logic [2:0] CAL_F2    = 3'd4;
  localparam logic [2:0] TRACK     = 3'd5;
  localparam logic [2:0] FAIL      = 3'd6;
  localparam logic [2:0] CAL_CHECK = 3'd7;

  localparam logic [5:0] FINE_START  = 6'd32;
  localparam logic [5:0] FINE_MAX    = 6'd63;
  localparam logic [5:0] FLOOR       = 6'd3;   // lowest position a search may end at
  localparam logic [7:0] SETTLE_TIME = 8'd16;  // updates for the dividers after reset
  localparam logic [7:0] DWELL       = 8'd4;   // search updates per position

  // STATE DECODE
  logic step_up;
  logic run;  // no restart, hold or preset this update

  assign step_up       = !late_sync;
  assign restart       = !alive_sync || restart_req;
  assign idle          = !restart && !enable_q;
  assign preset        = !restart && enable_q && preset_req;
  assign run           = !restart && enable_q && !preset_req;
  assign calibrating   = run && (state_q == CAL_F1 || state_q == CAL_F2 || state_q == CAL_CHECK);
  assign at_f1         = run && state_q == CAL_F1;
  assign at_f2         = run && state_q == CAL_F2;
  assign tracking      = run && state_q == TRACK;
  assign failing       = run && state_q == FAIL;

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

  // NEXT STATE
  logic [2:0] state_d;
  logic [1:0] band_d;
  logic [3:0] tap_d;
  logic [5:0] fine_d;
  logic [7:0] count_d;
  logic       seen_early_q, seen_early_d;
  logic       refine_d;
  logic       refine_up_q, refine_up_d;
  logic       probe_q, probe_d;      // the first dwell of that search reads its direction
  logic       retried_q, retried_d;  // the search has run again after a failed calibration
  logic       cal_fail_d;
  logic       cal_wait_d;
  logic       cal_begin;             // calibrate at the present position, re-expressed first

  always_comb begin
    state_d       = state_q;
    band_d        = band_q;
    tap_d         = tap_q;
    fine_d        = fine_q;
    count_d       = count_q;
    seen_early_d  = seen_early_q;
    refine_d      = refine_q;
    refine_up_d   = refine_up_q;
    probe_d       = probe_q;
    retried_d     = retried_q;
    cal_fail_d    = cal_fail_q;
    cal_wait_d    = cal_wait_q;
    cal_begin     = 1'b0;
    cal_start     = 1'b0;
    cal_start_tap = tap_q;

    if (restart) begin
      state_d    = SETTLE;
      band_d     = 2'd0;
      tap_d      = 4'd0;
      fine_d     = FINE_START;
      count_d    = 8'd0;
      cal_fail_d = 1'b0;
      refine_d   = 1'b0;
      cal_wait_d = 1'b0;
      retried_d  = 1'b0;
    end else if (idle) begin
      state_d = IDLE;
    end else if (preset) begin
      // A preset with k tracks at once, so it enters in the band that leaves room either
      // side. Without k the range shift waits for the calibration at its first reversal.
      state_d    = TRACK;
      {band_d, tap_d, fine_d} = preset_q;
      if (preset_k_usable) begin
        band_d = preset_band;
        tap_d  = preset_tap;
      end
      cal_fail_d = 1'b0;
      refine_d   = 1'b0;
      retried_d  = 1'b0;
      cal_wait_d = !preset_k_usable;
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
          tap_d   = cal_tap_next;
          fine_d  = cal_fine_next;
          count_d = cal_count_next;
          if (f1_closed)
            state_d = CAL_F2;
          if (cal_return)
            state_d = CAL_CHECK;
          if (check_passed) begin
            state_d   = TRACK;
            retried_d = 1'b0;
          end
          // The lock point moved during calibration, so k cannot be trusted.
          if (check_failed)
            cal_begin = 1'b1;
        end

        TRACK: begin
          tap_d   = track_tap_next;
          fine_d  = track_fine_next;
          count_d = track_count_next;
          if (track_cal_begin)
            cal_begin = 1'b1;
          // A long run of one sign while unlocked restarts the search from band 0.
          if (loss) begin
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

        FAIL: cal_fail_d = 1'b1;

        default: state_d = SETTLE;
      endcase

      // CALIBRATION ENTRY
      // Calibration starts in the band that leaves three taps on either side of the position.
      // When that changes the band, the search first finds the transition again in the new band.
      if (cal_begin) begin
        cal_wait_d = 1'b0;
        band_d     = shift_band;
        if (shift_band != band_q) begin
          state_d  = SEARCH;
          tap_d    = shift_tap;
          fine_d   = FINE_START;
          count_d  = 8'd0;
          refine_d = 1'b1;
          probe_d  = 1'b1;
        end else begin
          cal_start     = 1'b1;
          cal_start_tap = shift_tap;
        end
      end

      if (cal_start) begin
        state_d  = CAL_F1;
        tap_d    = cal_start_tap;
        refine_d = 1'b0;
        count_d  = 8'd0;
      end

      // A failed calibration searches once more from band 0, because a reference step
      // during calibration can leave the lock point anywhere.
      if (cal_failed) begin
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
  end


`ifndef SYNTHESIS
  // Restarts and presets may jump anywhere, so wraps are judged between two updates that
  // both calibrate or track.
  logic stepping;

  assign stepping = (calibrating || tracking)
                 && (state_d == CAL_F1 || state_d == CAL_F2 || state_d == CAL_CHECK || state_d == TRACK);

  // A reset still unknown before rst_n first falls is not judged.
  always @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
    end else if (reset_n === 1'b1) begin
      if (stepping)
        assert (!(fine_q == FINE_MAX && fine_d == 6'd0) && !(fine_q == 6'd0 && fine_d == FINE_MAX)
                && !(tap_q == 4'd15 && tap_d == 4'd0) && !(tap_q == 4'd0 && tap_d == 4'd15))
          else $error("micskew assertion: code wrapped from tap %0d fine %0d to tap %0d fine %0d",
                      tap_q, fine_q, tap_d, fine_d);
      if (tracking && state_d == TRACK)
        assert (tap_d == tap_q || tap_d == tap_q + 4'd1 || tap_d == tap_q - 4'd1)
          else $error("micskew assertion: tap jumped from %0d to %0d while tracking", tap_q, tap_d);
      assert (band_d == band_q || state_d == SEARCH || state_d == SETTLE || preset)
        else $error("micskew assertion: band changed from %0d to %0d outside the search and the range shift",
                    band_q, band_d);
    end
`endif

  assign tracking_next = state_d == TRACK && !preset_req;

  // REGISTERS
  logic changed_q;

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      state_q      <= SETTLE;
      band_q       <= 2'd0;
      tap_q        <= 4'd0;
      fine_q       <= FINE_START;
      count_q      <= 8'd0;
      seen_early_q <= 1'b0;
      refine_q     <= 1'b0;
      refine_up_q  <= 1'b0;
      probe_q      <= 1'b0;
      retried_q    <= 1'b0;
      cal_fail_q   <= 1'b0;
      cal_wait_q   <= 1'b0;
      changed_q    <= 1'b1;
    end else begin
      state_q      <= state_d;
      band_q       <= band_d;
      tap_q        <= tap_d;
      fine_q       <= fine_d;
      count_q      <= count_d;
      seen_early_q <= seen_early_d;
      refine_q     <= refine_d;
      refine_up_q  <= refine_up_d;
      probe_q      <= probe_d;
      retried_q    <= retried_d;
      cal_fail_q   <= cal_fail_d;
      cal_wait_q   <= cal_wait_d;
      changed_q    <= {band_d, tap_d, fine_d} != {band_q, tap_q, fine_q};
    end

  // CODE UPDATE
  // upd is gated by the low phase of lclk. changed_q only moves after a rising edge,
  // while the gate is already closed, so the pulse cannot glitch. changed_q resets
  // high because the line latches still hold the codes from before the reset.
  assign upd = changed_q & ~lclk;

`ifndef SYNTHESIS
  // The line latches are open while upd is high, from the falling edge after a change to
  // the next rising edge, so the codes seen at the falling edge must still stand there.
  logic [11:0] codes_at_fall;

  always @(negedge lclk)
    codes_at_fall <= {band_q, tap_q, fine_q};

  // A reset still unknown before rst_n first falls is not judged.
  always @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
    end else if (reset_n === 1'b1 && changed_q) begin
      assert ({band_q, tap_q, fine_q} == codes_at_fall)
        else $error("micskew assertion: codes changed from %h to %h while upd was high", codes_at_fall,
                    {band_q, tap_q, fine_q});
    end
`endif


endmodule
