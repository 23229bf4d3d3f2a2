`timescale 1ps/1fs
module logic_tb;

  micskew_loop loop ();

  localparam int LOCK_BUDGET = 375;   // updates in 2 us at 3.0 GHz

  int     failures = 0;
  int     checks   = 0;
  int     flag_cases = 0;
  int     flag_missed = 0;
  int     log_file;
  int     only_case;
  bit     trace;
  string  case_name;

  // CASE RECORD
  // Filled by the update monitor below and cleared at the start of every case.
  int  case_updates;
  int  first_lock;
  int  lock_drops;
  int  lol_events;
  int  cal_fail_seen;
  int  lock_at_two;
  int  tap_moves;
  int  restarts;
  real err_sum;
  int  err_count;
  real err_peak;
  int  lock_rises;
  int  lol_falls;
  bit  prev_lock, prev_lol;
  logic [5:0] prev_position;
  logic [2:0] prev_state;
  real k_expected;
  bit  second_allowed;   // the case may lock on the second period

  function automatic int position_now();
    return 10 * loop.band + loop.tap;
  endfunction

  function automatic logic [2:0] state_now();
    return loop.logic_core.state_q;
  endfunction

  // Error against the nearest whole number of periods, at least one
  function automatic real whole_err();
    int periods;
    periods = $rtoi(loop.delay_ps / loop.period_ps + 0.5);
    if (periods < 1)
      periods = 1;
    return loop.delay_ps - periods * loop.period_ps;
  endfunction

  task automatic begin_case(input string name);
    case_name     = name;
    case_updates  = 0;
    first_lock    = -1;
    lock_drops    = 0;
    lol_events    = 0;
    cal_fail_seen = 0;
    lock_at_two   = 0;
    tap_moves     = 0;
    restarts      = 0;
    err_sum       = 0.0;
    err_count     = 0;
    err_peak      = 0.0;
    lock_rises    = 0;
    lol_falls     = 0;
    second_allowed = 0;
    prev_lock     = loop.lock;
    prev_lol      = loop.lol;
    prev_position = 6'(position_now());
    prev_state    = state_now();
  endtask

  // Pin edges, which can come without lclk
  always @(posedge loop.lock) lock_rises++;
  always @(negedge loop.lol)  lol_falls++;

  always @(posedge loop.lclk)
    if (loop.rst_n) begin
      #2;
      case_updates++;
      if (loop.lock && !prev_lock && first_lock < 0)
        first_lock = case_updates;
      if (prev_lock && !loop.lock)
        lock_drops++;
      if (loop.lol && !prev_lol)
        lol_events++;
      if (loop.logic_core.cal_fail_q)
        cal_fail_seen++;
      if (loop.lock && first_lock >= 0 && loop.delay_ps > 1.5 * loop.period_ps)
        lock_at_two++;
      if (position_now() != prev_position)
        tap_moves++;
      if (state_now() == 3'd2 && prev_state != 3'd2)
        restarts++;
      if (loop.lock && (whole_err() > err_peak || -whole_err() > err_peak))
        err_peak = whole_err() > 0.0 ? whole_err() : -whole_err();
      if (loop.lock && first_lock >= 0) begin
        err_sum += whole_err();
        err_count++;
      end
      if (trace)
        $fdisplay(log_file, "    update %0d state %0d band %0d tap %0d fine %0d late %0d lock %0d lol %0d err_ps %0.2f",
                  case_updates, state_now(), loop.band, loop.tap, loop.fine, loop.late_logic, loop.lock,
                  loop.lol, loop.err_ps);
      prev_lock     = loop.lock;
      prev_lol      = loop.lol;
      prev_position = 6'(position_now());
      prev_state    = state_now();
    end

  // CHECKS
  task automatic check(input bit condition, input string what);
    checks++;
    $fdisplay(log_file, "  %s  %s", condition ? "pass" : "FAIL", what);
    if (!condition) begin
      failures++;
      $display("check failed: %s: %s", case_name, what);
    end
  endtask

  function automatic real mean_err();
    return err_count == 0 ? 0.0 : err_sum / err_count;
  endfunction

  task automatic note(input string text);
    $fdisplay(log_file, "%s: %s", case_name, text);
  endtask

  // LOOP CONTROL
  task automatic set_line(input real period, input real t_fixed, input real t_coarse, input real t_fine);
    loop.period_ps         = period;
    loop.period2_ps        = period;
    loop.period_step_at    = -1;
    loop.line.t_fixed      = t_fixed;
    loop.line.t_coarse     = t_coarse;
    loop.line.t_fine       = t_fine;
    loop.line.scale        = 1.0;
    loop.sampler.offset_ps = 0.0;
    loop.extra_latency     = 0;
    loop.ref_run           = 1'b1;
    k_expected             = t_coarse / t_fine;
  endtask

  task automatic run_updates(input int count);
    repeat (count) @(posedge loop.lclk);
    #3;
  endtask

  // Run until lock has held for settle updates or the limit is reached
  task automatic run_to_lock(input int limit, input int settle);
    int start;
    start = case_updates;
    while (case_updates - start < limit && !(first_lock >= 0 && case_updates - first_lock >= settle)
           && !loop.logic_core.cal_fail_q)
      run_updates(1);
  endtask

  task automatic start_cold(input string name);
    loop.reset_loop();
    begin_case(name);
  endtask

  // Fixed delay that puts the lock point at a given position and fine code
  function automatic real fixed_for(input real period, input int position, input real fine_code,
                                    input real t_coarse, input real t_fine);
    return period - position * t_coarse - fine_code * t_fine;
  endfunction

  // Codes nearest a target delay at fine 32, clamped to the line
  task automatic codes_for(input real delay, output logic [1:0] band, output logic [3:0] tap);
    int position, band_index;
    position = $rtoi((delay - loop.line.t_fixed - 32.0 * loop.line.t_fine) / loop.line.t_coarse + 0.5);
    if (position < 0)  position = 0;
    if (position > 45) position = 45;
    band_index = position < 13 ? 0 : position < 23 ? 1 : position < 33 ? 2 : 3;
    band = 2'(band_index);
    tap  = 4'(position - 10 * band_index);
  endtask

  // COMMON LOCK CHECKS
  task automatic check_locked(input int budget, input real err_bound);
    check(first_lock >= 0 && first_lock <= budget,
          $sformatf("lock within %0d updates (at %0d)", budget, first_lock));
    check(cal_fail_seen == 0, "no cal_fail");
    if (second_allowed) begin
      check(loop.delay_ps > 0.5 * loop.period_ps && loop.delay_ps < 2.5 * loop.period_ps,
            $sformatf("delay of one or two periods (%0.1f ps at %0.1f ps)", loop.delay_ps, loop.period_ps));
    end else begin
      check(lock_at_two == 0, "never locked at two periods");
      check(loop.delay_ps > 0.5 * loop.period_ps && loop.delay_ps < 1.5 * loop.period_ps,
            $sformatf("delay of one period (%0.1f ps at %0.1f ps)", loop.delay_ps, loop.period_ps));
    end
    check(mean_err() < err_bound && mean_err() > -err_bound,
          $sformatf("mean locked error %0.2f ps within %0.2f ps", mean_err(), err_bound));
  endtask

  // CASES
  string corner_names [0:2] = '{"tt", "ff", "ss"};
  real   fixed_set  [0:2] = '{100.0, 70.0, 150.0};
  real   coarse_set [0:2] = '{12.0, 8.0, 18.0};
  real   fine_set   [0:2] = '{0.8, 0.5, 1.3};

  task automatic case_cold_starts();
    int  corner, step;
    real frequency;
    for (corner = 0; corner < 2; corner++)
      for (step = 0; step <= 8; step++) begin
        frequency = 3.0 + 0.25 * step;
        set_line(1000.0 / frequency, fixed_set[corner], coarse_set[corner], fine_set[corner]);
        start_cold($sformatf("cold start %s %0.2f GHz", corner_names[corner], frequency));
        run_to_lock(LOCK_BUDGET + 50, 40);
        note($sformatf("lock at update %0d, position %0d fine %0d, k %0d", first_lock, position_now(),
                       loop.fine, loop.logic_core.k_q));
        check_locked(LOCK_BUDGET, 2.0 * fine_set[corner]);
        check(lock_drops == 0 && lol_events == 0, "lock held");
      end
  endtask

  task automatic case_position_sweep();
    int  position;
    real t_coarse, t_fine;
    t_coarse = 4.5;
    t_fine   = 0.3;
    for (position = 1; position <= 45; position++) begin
      set_line(250.0, fixed_for(250.0, position, 30.0, t_coarse, t_fine), t_coarse, t_fine);
      start_cold($sformatf("lock position %0d", position));
      run_to_lock(LOCK_BUDGET + 50, 20);
      note($sformatf("lock at update %0d, position %0d fine %0d", first_lock, position_now(), loop.fine));
      // Below the range floor the search goes on to the second period, which lies past
      // the end of this short line.
      if (position < 3) begin
        check(first_lock < 0 && loop.logic_core.cal_fail_q, "search passed the transition below the floor");
      end else begin
        check_locked(LOCK_BUDGET, 2.0 * t_fine);
        check(position_now() == position, $sformatf("locked at position %0d", position_now()));
      end
    end
  endtask

  int offset_set [0:1] = '{-6, 6};

  task automatic case_preset_six_codes();
    int offset;
    foreach (offset_set[i]) begin
      offset = offset_set[i];
      set_line(250.0, fixed_for(250.0, 10, 30.5, 12.0, 0.8), 12.0, 0.8);
      start_cold($sformatf("preset %0d codes from lock", offset));
      loop.load_preset(2'd0, 4'd10, 6'(30 + offset + (offset > 0 ? 1 : 0)));
      begin_case(case_name);
      run_to_lock(60, 10);
      note($sformatf("lock at update %0d, tap moves %0d", first_lock, tap_moves));
      check(first_lock >= 0 && first_lock <= 20, $sformatf("lock within 20 updates (at %0d)", first_lock));
      check(tap_moves == 0, $sformatf("no tap move (%0d)", tap_moves));
    end
  endtask

  task automatic case_half_period_presets();
    int  corner, sign;
    real period, target;
    logic [1:0] band;
    logic [3:0] tap;
    period = 1000.0 / 3.0;
    for (corner = 0; corner < 3; corner++)
      for (sign = -1; sign <= 1; sign += 2) begin
        set_line(period, fixed_set[corner], coarse_set[corner], fine_set[corner]);
        target = period + sign * period / 2.0;
        start_cold($sformatf("preset half a period %s, %s 3.0 GHz", sign > 0 ? "long" : "short",
                             corner_names[corner]));
        codes_for(target, band, tap);
        loop.load_preset(band, tap, 6'd32);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET + 100, 40);
        note($sformatf("preset band %0d tap %0d, lock at update %0d, restarts %0d", band, tap, first_lock,
                       restarts));
        check_locked(LOCK_BUDGET, 2.0 * fine_set[corner]);
      end
  endtask

  task automatic case_reference_step();
    set_line(1000.0 / 3.0, 100.0, 12.0, 0.8);
    start_cold("reference step 3.0 to 5.0 GHz");
    run_to_lock(LOCK_BUDGET, 20);
    check(first_lock >= 0, "locked at 3.0 GHz before the step");
    loop.period_ps = 200.0;
    begin_case(case_name);
    second_allowed = 1;
    while (loop.lock && case_updates < 40)
      run_updates(1);
    note($sformatf("lock cleared %0d updates after the step", case_updates));
    check(!loop.lock && case_updates <= 12, $sformatf("lock cleared within 12 updates (%0d)", case_updates));
    run_to_lock(LOCK_BUDGET + 100, 40);
    note($sformatf("relock at update %0d after the step, restarts %0d, delay %0.1f ps", first_lock, restarts,
                   loop.delay_ps));
    check(lol_events >= 1, "lol asserted after the step");
    check_locked(LOCK_BUDGET + 50, 2.0 * 0.8);
  endtask

  task automatic case_fine_sweep();
    int  corner_index, step, fails, unlocked, bad_k;
    int  corner;
    real t_coarse, t_fine, offset;
    for (corner_index = 0; corner_index < 2; corner_index++) begin
      corner   = corner_index == 0 ? 0 : 2;
      t_coarse = coarse_set[corner];
      t_fine   = fine_set[corner];
      fails    = 0;
      unlocked = 0;
      bad_k    = 0;
      for (step = 0; step * 0.1 * t_fine < t_coarse; step++) begin
        offset = step * 0.1 * t_fine;
        set_line(250.0, fixed_for(250.0, 10, 24.0, t_coarse, t_fine) + offset, t_coarse, t_fine);
        start_cold($sformatf("lock point sweep %s", corner_names[corner]));
        run_to_lock(LOCK_BUDGET, 10);
        if (cal_fail_seen != 0) fails++;
        if (first_lock < 0 || lock_at_two != 0) unlocked++;
        if (loop.logic_core.k_q < $rtoi(k_expected) - 2 || loop.logic_core.k_q > $rtoi(k_expected) + 3) bad_k++;
      end
      note($sformatf("%0d points, cal_fail %0d, no lock %0d, k off %0d", step, fails, unlocked, bad_k));
      check(fails == 0, $sformatf("no cal_fail over %0d points (%0d)", step, fails));
      check(unlocked == 0, $sformatf("every point locked at one period (%0d missed)", unlocked));
      check(bad_k == 0, $sformatf("k within 2 codes of %0.1f (%0d off)", k_expected, bad_k));
    end
  endtask

  // Scale every delay from one value to another over a number of updates
  task automatic ramp_scale(input real from, input real to, input int updates);
    int i;
    for (i = 1; i <= updates; i++) begin
      loop.line.scale = from + (to - from) * i / updates;
      run_updates(1);
    end
  endtask

  task automatic case_drift_ramps();
    int position, start_band;
    for (position = 1; position <= 15; position++) begin
      set_line(250.0, fixed_for(250.0, position, 30.0, 12.0, 0.8), 12.0, 0.8);
      start_cold($sformatf("drift ramp from position %0d", position));
      run_to_lock(LOCK_BUDGET, 20);
      check(first_lock >= 0, "locked before the ramp");
      start_band = loop.band;
      begin_case(case_name);
      second_allowed = position < 3;
      ramp_scale(1.0, 1.1, 300);
      ramp_scale(1.1, 0.9, 600);
      ramp_scale(0.9, 1.0, 300);
      note($sformatf("band %0d, final tap %0d fine %0d, lock drops %0d, peak error %0.2f ps", loop.band,
                     loop.tap, loop.fine, lock_drops, err_peak));
      check(lock_drops == 0 && lol_events == 0 && loop.lock, "lock held through +-10% ramps");
      check(loop.band == start_band && restarts == 0, "no restart");
      check(err_peak < 6.0 * 0.8, $sformatf("error within 6 fine steps during the ramps (%0.2f ps)", err_peak));
    end
  endtask

  task automatic case_stopped_reference();
    real stop_time;
    set_line(250.0, 100.0, 12.0, 0.8);
    start_cold("stopped reference");
    run_to_lock(LOCK_BUDGET, 20);
    check(first_lock >= 0, "locked before the stop");
    loop.ref_run = 1'b0;
    stop_time = $realtime;
    while (loop.lock !== 1'b0 && $realtime - stop_time < 60000.0)
      #(100.0);
    note($sformatf("lock cleared %0.1f ns after the stop", ($realtime - stop_time) / 1000.0));
    check(loop.lock === 1'b0 && loop.lol === 1'b1 && $realtime - stop_time < 25000.0,
          "lock cleared and lol set within 25 ns with lclk stopped");
    #(40000.0);
    check(loop.lock === 1'b0 && loop.lol === 1'b1, "lock stays clear while stopped");
    begin_case(case_name);
    loop.ref_run = 1'b1;
    run_to_lock(LOCK_BUDGET + 50, 20);
    note($sformatf("relock at update %0d, restarts %0d", first_lock, restarts));
    check(restarts >= 1, "search restarted");
    check_locked(LOCK_BUDGET + 20, 1.6);
    check(loop.lol === 1'b0, "lol cleared by the new lock");
    check(lock_rises == 1 && lol_falls == 1, $sformatf("no pin pulse on the return (%0d lock rises, %0d lol falls)",
                                                       lock_rises, lol_falls));
  endtask

  // A preset start with no calibrated k takes no hand-off, and one after a calibration
  // hands off by the calibrated k. k is 20 on this line, away from the reset value of 15.
  task automatic case_preset_handoff();
    int fine_before, fine_after, tap_before, i, fine_peak;
    logic [15:0] calibration;
    set_line(250.0, fixed_for(250.0, 10, 60.0, 12.0, 0.6), 12.0, 0.6);
    start_cold("preset start with no calibrated k");
    loop.reg_addr = 7'h05;
    #1;
    calibration = loop.reg_rdata;
    loop.reg_addr = 7'h01;
    check(calibration[5:0] == 6'd15 && !calibration[6],
          $sformatf("k is 15 and not calibrated after reset (k %0d, calibrated %0d)", calibration[5:0], calibration[6]));
    loop.load_preset(2'd0, 4'd10, 6'd48);
    begin_case(case_name);
    fine_peak = 0;
    for (i = 0; i < 60; i++) begin
      run_updates(1);
      if (loop.fine > fine_peak)
        fine_peak = loop.fine;
    end
    note($sformatf("tap %0d fine %0d, highest fine %0d, tap moves %0d, lock at %0d", loop.tap, loop.fine, fine_peak,
                   tap_moves, first_lock));
    check(tap_moves == 0 && fine_peak > 55, $sformatf("no hand-off above fine 55 (peak %0d, %0d tap moves)",
                                                      fine_peak, tap_moves));
    check(first_lock >= 0 && lol_events == 0, "locked at the preset tap");

    start_cold("preset start with the kept k");
    run_to_lock(LOCK_BUDGET, 20);
    check(first_lock >= 0 && loop.logic_core.k_cal_q, "calibrated before the preset");
    loop.load_preset(2'd0, 4'd10, 6'd48);
    begin_case(case_name);
    tap_before  = loop.tap;
    fine_before = loop.fine;
    for (i = 0; i < 40 && loop.tap == tap_before; i++) begin
      fine_before = loop.fine;
      run_updates(1);
    end
    fine_after = loop.fine;
    note($sformatf("k %0d, tap %0d to %0d, fine %0d to %0d", loop.logic_core.k_q, tap_before, loop.tap, fine_before,
                   fine_after));
    check(loop.tap == tap_before + 1, "tap stepped up at the top of the fine range");
    check(fine_before + 1 - fine_after == loop.logic_core.k_q && loop.logic_core.k_q >= 18 && loop.logic_core.k_q <= 22,
          $sformatf("fine moved by the calibrated k (%0d, k %0d)", fine_before + 1 - fine_after, loop.logic_core.k_q));
    run_to_lock(60, 20);
    check(first_lock >= 0 && lol_events == 0, "locked after the hand-off");
  endtask

  task automatic case_cal_fail();
    // k of 48 codes lies above the accepted range
    set_line(250.0, 100.0, 12.0, 0.25);
    flag_case("fine step too small");
    // the whole line is shorter than one period
    set_line(1000.0 / 3.0, 70.0, 4.0, 0.27);
    flag_case("line shorter than one period");
    // k of 5 codes lies below the accepted range
    set_line(250.0, 100.0, 12.0, 2.4);
    flag_case("fine step too large");
  endtask

  task automatic flag_case(input string name);
    start_cold($sformatf("calibration cannot succeed, %s", name));
    run_updates(600);
    flag_cases++;
    note($sformatf("cal_fail %0d, first lock %0d, state %0d", loop.logic_core.cal_fail_q, first_lock,
                   state_now()));
    if (!(loop.logic_core.cal_fail_q && first_lock < 0))
      flag_missed++;
    check(loop.logic_core.cal_fail_q == 1'b1, "cal_fail set");
    check(first_lock < 0, "lock never asserted");
  endtask

  // SEQUENCE
  initial begin
    log_file = $fopen("build/logic/logic_cases.log", "w");
    if (log_file == 0)
      $fatal(1, "cannot write build/logic/logic_cases.log");

    // A single case can be picked with +case=N while debugging.
    if (!$value$plusargs("case=%d", only_case))
      only_case = 0;
    trace = $test$plusargs("trace");
    if (only_case == 0 || only_case == 1)  case_cold_starts();
    if (only_case == 0 || only_case == 2)  case_position_sweep();
    if (only_case == 0 || only_case == 3)  case_preset_six_codes();
    if (only_case == 0 || only_case == 4)  case_half_period_presets();
    if (only_case == 0 || only_case == 5)  case_reference_step();
    if (only_case == 0 || only_case == 6)  case_fine_sweep();
    if (only_case == 0 || only_case == 7)  case_drift_ramps();
    if (only_case == 0 || only_case == 8)  case_stopped_reference();
    if (only_case == 0 || only_case == 9)  case_preset_handoff();
    if (only_case == 0 || only_case == 10) case_cal_fail();

    if (loop.assert_failures != 0) begin
      failures += loop.assert_failures;
      $display("check failed: model assertions: %0d failed", loop.assert_failures);
    end
    $fdisplay(log_file, "checks %0d, failures %0d, assertion failures %0d", checks, failures, loop.assert_failures);
    $fclose(log_file);
    $display("failures = %0d", failures);
    $display("cal_fail_flagged = %0d", flag_cases > 0 && flag_missed == 0 ? 1 : 0);
    $finish(0);
  end

endmodule
