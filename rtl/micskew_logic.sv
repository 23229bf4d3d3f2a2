// Loop logic of the micskew DLL, wired from its blocks.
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

  // SYNCHRONISERS
  logic reset_n, late_sync, alive_sync;

  micskew_sync sync (
    .lclk, .rst_n, .late, .ref_alive,
    .reset_n, .late_sync, .alive_sync
  );

  // REGISTERS
  logic        enable_q;
  logic [11:0] preset_q;
  logic [5:0]  preset_k;
  logic        preset_k_usable;
  logic [7:0]  lock_count_q, loss_count_q;
  logic        restart_req, preset_req;

  // STATE SEEN BY THE LOGIC BENCH
  // The bench reads these nets at this level, and some are not read here.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [2:0]        state_q;
  logic              cal_fail_q;
  logic              refine_q;
  logic [5:0]        k_q;
  logic              k_cal_q;
  logic [7:0]        f1_q;
  logic [3:0]        cal_tap_q;
  logic              cal_down_q;
  logic signed [4:0] adjust_q [0:14];
  /* verilator lint_on UNUSEDSIGNAL */

  micskew_registers registers (
    .lclk, .reset_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .state(state_q), .ref_alive, .cal_fail(cal_fail_q), .lock, .lol, .band, .tap, .fine,
    .f1(f1_q), .k_cal(k_cal_q), .k(k_q),
    .enable_q, .preset_q, .preset_k, .preset_k_usable, .lock_count_q, .loss_count_q, .restart_req, .preset_req
  );

  // SEQUENCER
  logic [7:0] count_q;
  logic       cal_wait_q;
  logic       restart, idle, preset, calibrating, at_f1, at_f2, tracking, failing, tracking_next;
  logic       cal_start;
  logic [3:0] cal_start_tap;

  // calibration
  logic [3:0] cal_tap_next;
  logic [5:0] cal_fine_next;
  logic [7:0] cal_count_next;
  logic       cal_stepping, cal_close, f1_closed, cal_return, check_passed, check_failed, cal_failed;

  // tracking
  logic [3:0] track_tap_next;
  logic [5:0] track_fine_next;
  logic [7:0] track_count_next;
  logic       track_cal_begin, loss, lock_q, acted;
  logic [5:0] fine_step;
  logic [1:0] ignore_q, reversals_q, reversals_inc;
  logic       reversal, peak;
  logic [5:0] turn0_q, turn1_q, turn2_q, turn3_q, recent0, recent1, recent2, recent3, recent4;

  // hand-off
  logic        handoff_up, handoff_down;
  logic [5:0]  handoff_fine, handoff_step;
  logic [74:0] adjust_table;

  micskew_sequencer sequencer (
    .lclk, .reset_n, .late_sync, .alive_sync,
    .enable_q, .restart_req, .preset_req, .preset_q, .preset_k_usable,
    .cal_tap_next, .cal_fine_next, .cal_count_next, .f1_closed, .cal_return, .check_passed, .check_failed, .cal_failed,
    .track_tap_next, .track_fine_next, .track_count_next, .track_cal_begin, .loss,
    .state_q, .band_q(band), .tap_q(tap), .fine_q(fine), .count_q, .refine_q, .cal_fail_q, .cal_wait_q, .upd,
    .restart, .idle, .preset, .calibrating, .at_f1, .at_f2, .tracking, .failing, .cal_start, .cal_start_tap,
    .tracking_next
  );

  // CALIBRATION
  micskew_calibration calibration (
    .lclk, .reset_n,
    .calibrating, .at_f1, .at_f2, .preset, .cal_start, .cal_start_tap, .tap_q(tap), .fine_q(fine), .count_q,
    .preset_k, .preset_k_usable,
    .ignore_q, .fine_step, .peak, .reversals_inc,
    .k_q, .k_cal_q, .f1_q, .cal_tap_q, .cal_down_q,
    .cal_tap_next, .cal_fine_next, .cal_count_next, .cal_stepping, .cal_close, .f1_closed, .cal_return,
    .check_passed, .check_failed, .cal_failed
  );

  // TRACKING
  micskew_tracking tracker (
    .lclk, .reset_n, .late_sync, .alive_sync, .ref_alive,
    .tap_q(tap), .fine_q(fine), .count_q, .restart, .idle, .preset, .preset_fine(preset_q[5:0]), .tracking, .failing,
    .cal_start, .cal_wait_q, .cal_fail_q,
    .lock_count_q, .loss_count_q,
    .cal_stepping, .cal_close, .cal_return, .check_passed,
    .handoff_up, .handoff_down, .handoff_fine, .handoff_step,
    .lock, .lol, .lock_q,
    .fine_step, .ignore_q, .reversal, .peak, .reversals_q, .reversals_inc, .acted, .turn0_q, .turn1_q,
    .turn2_q, .turn3_q, .recent0, .recent1, .recent2, .recent3, .recent4,
    .track_tap_next, .track_fine_next, .track_count_next, .track_cal_begin, .loss
  );

  // HAND-OFF
  micskew_handoff handoff (
    .lclk, .reset_n, .late_sync, .tap_q(tap), .fine_q(fine), .count_q, .k_q, .k_cal_q,
    .tracking, .tracking_next, .preset, .check_passed,
    .fine_step, .acted, .lock_q, .reversal, .reversals_q, .reversals_inc, .turn0_q, .turn1_q,
    .turn2_q, .turn3_q, .recent0, .recent1, .recent2, .recent3, .recent4,
    .handoff_up, .handoff_down, .handoff_fine, .handoff_step, .adjust_table
  );

  for (genvar i = 0; i < 15; i++) begin : table_view
    assign adjust_q[i] = adjust_table[5 * i +: 5];
  end

endmodule
