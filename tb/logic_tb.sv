`timescale 1ps/1fs
module logic_tb;

  micskew_loop loop ();

  localparam int LOCK_BUDGET = 375;   // updates in 2 us at 3.0 GHz
  // A step is seen after the latency of three updates, and the code then leaves the
  // locked swing on its fourth move, one every three updates while the skipping holds.
  localparam int STEP_CLEAR = 3 + 4 * 3;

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
  int  check_misses;      // calibrations run again after their check
  real err_sum;
  int  err_count;
  real err_peak;
  int  dither_low, dither_high, dither_updates;
  bit  dither_on;
  int  held_low, held_high, held_updates, held_tap_moves;  // from the lock update to the first drop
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
    check_misses  = 0;
    err_sum       = 0.0;
    err_count     = 0;
    err_peak      = 0.0;
    lock_rises    = 0;
    lol_falls     = 0;
    second_allowed = 0;
    dither_on     = 0;
    dither_low    = 63;
    dither_high   = 0;
    dither_updates = 0;
    held_low      = 63;
    held_high     = 0;
    held_updates  = 0;
    held_tap_moves = 0;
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
      if (state_now() == 3'd2 && prev_state != 3'd2 && !loop.logic_core.refine_q)
        restarts++;
      if (prev_state == 3'd7 && (state_now() == 3'd3 || (state_now() == 3'd2 && loop.logic_core.refine_q)))
        check_misses++;
      if (loop.lock && (whole_err() > err_peak || -whole_err() > err_peak))
        err_peak = whole_err() > 0.0 ? whole_err() : -whole_err();
      if (loop.lock && first_lock >= 0) begin
        err_sum += whole_err();
        err_count++;
      end
      if (loop.lock && first_lock >= 0 && lock_drops == 0) begin
        if (held_updates > 0 && position_now() != prev_position)
          held_tap_moves++;
        if (loop.fine < held_low)  held_low  = loop.fine;
        if (loop.fine > held_high) held_high = loop.fine;
        held_updates++;
      end
      if (dither_on && loop.lock) begin
        if (position_now() != prev_position) begin
          dither_low  = 63;
          dither_high = 0;
        end
        if (loop.fine < dither_low)  dither_low  = loop.fine;
        if (loop.fine > dither_high) dither_high = loop.fine;
        dither_updates++;
      end
      if (trace)
        $fdisplay(log_file, {"    update %0d state %0d band %0d tap %0d fine %0d late %0d run %0d lock %0d lol %0d err_ps %0.2f",
                             " moves %0d reversal_codes %0d %0d %0d %0d %0d judged %0d boundary %0d expect_half %0d"},
                  case_updates, state_now(), loop.band, loop.tap, loop.fine, loop.logic_core.tracker.run_late_q,
                  loop.logic_core.tracker.run_q, loop.lock, loop.lol, loop.err_ps,
                  loop.logic_core.tracker.moves_q, loop.logic_core.tracker.turn4_q, loop.logic_core.turn3_q,
                  loop.logic_core.turn2_q, loop.logic_core.turn1_q, loop.logic_core.turn0_q,
                  loop.logic_core.handoff.learn_armed_q, loop.logic_core.handoff.learn_boundary_q,
                  loop.logic_core.handoff.learn_expect_q);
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
    loop.line.use_tables   = 0;
    loop.line.latency_edges    = 2;
    loop.line.band_blank_edges = 0;
    loop.sampler.noise_rms_ps  = 0.0;
    k_expected             = t_coarse / t_fine;
  endtask

  // MEASURED LINE TABLES
  // Every corner's file is read once and copied into the line for each start, with band b
  // moved by b times the band offset in mean coarse steps.
  localparam int BLANK_EDGES = 4;   // a band change holds the output for up to 1 ns
  string table_corners [0:2] = '{"tt", "ss", "ff"};
  real   table_coarse [0:2][0:3][0:15];
  real   table_fine   [0:2][0:63];
  real   table_step   [0:2];         // mean coarse step over band 0
  real   table_fine_step [0:2];      // mean fine step

  task automatic read_line_tables();
    int corner, b, t, f;
    for (corner = 0; corner < 3; corner++) begin
      loop.line.load_tables($sformatf("tests/cases/line_tables/%s.txt", table_corners[corner]));
      for (b = 0; b < 4; b++)
        for (t = 0; t < 16; t++)
          table_coarse[corner][b][t] = loop.line.coarse_delay[b][t];
      for (f = 0; f < 64; f++)
        table_fine[corner][f] = loop.line.fine_delay[f];
      table_step[corner]      = (table_coarse[corner][0][15] - table_coarse[corner][0][0]) / 15.0;
      table_fine_step[corner] = table_fine[corner][63] / 63.0;
    end
    loop.line.use_tables = 0;
  endtask

  task automatic set_tables(input real period, input int corner, input real band_offset);
    int b, t, f;
    set_line(period, 0.0, table_step[corner], table_fine_step[corner]);
    for (b = 0; b < 4; b++)
      for (t = 0; t < 16; t++)
        loop.line.coarse_delay[b][t] = table_coarse[corner][b][t] + b * band_offset * table_step[corner];
    for (f = 0; f < 64; f++)
      loop.line.fine_delay[f] = table_fine[corner][f];
    loop.line.use_tables       = 1;
    loop.line.band_blank_edges = BLANK_EDGES;
  endtask

  function automatic real table_delay(input int band, input int tap, input int fine);
    return loop.line.coarse_delay[band][tap] + loop.line.fine_delay[fine];
  endfunction

  // Codes whose delay is nearest a target, in the band that tracking uses for the position
  task automatic table_codes_for(input real target, output logic [1:0] band, output logic [3:0] tap,
                                 output logic [5:0] fine);
    int  position, band_index, code;
    real best, distance;
    best = 1.0e9;
    for (position = 0; position <= 45; position++) begin
      band_index = position < 13 ? 0 : position < 23 ? 1 : position < 33 ? 2 : 3;
      if (position - 10 * band_index > 15)
        continue;
      for (code = 0; code < 64; code++) begin
        distance = table_delay(band_index, position - 10 * band_index, code) - target;
        distance = distance < 0.0 ? -distance : distance;
        // prefer codes near the middle of the fine range when two positions reach the target
        distance += 0.001 * (code > 32 ? code - 32 : 32 - code);
        if (distance < best) begin
          best = distance;
          band = 2'(band_index);
          tap  = 4'(position - 10 * band_index);
          fine = 6'(code);
        end
      end
    end
  endtask

  // Whole periods of delay a cold start locks on: the first, unless the search meets its
  // first transition below position 3
  function automatic int periods_expected(input real period);
    return table_delay(0, 2, 32) >= period ? 2 : 1;
  endfunction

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

  function automatic string k_text(input int k);
    if (k < 0)
      return "no k";
    return $sformatf("k %0d", k);
  endfunction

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
      loop.load_preset(2'd0, 4'd10, 6'(30 + offset + (offset > 0 ? 1 : 0)), 15);
      begin_case(case_name);
      run_to_lock(60, 10);
      note($sformatf("lock at update %0d, tap moves %0d", first_lock, tap_moves));
      check(first_lock >= 0 && first_lock <= 20, $sformatf("lock within 20 updates (at %0d)", first_lock));
      check(tap_moves == 0, $sformatf("no tap move (%0d)", tap_moves));
    end
  endtask

  task automatic case_half_period_presets();
    int  corner, sign, with_k, k;
    real period, target;
    logic [1:0] band;
    logic [3:0] tap;
    period = 1000.0 / 3.0;
    for (corner = 0; corner < 3; corner++)
      for (with_k = 0; with_k < 2; with_k++)
        for (sign = -1; sign <= 1; sign += 2) begin
          set_line(period, fixed_set[corner], coarse_set[corner], fine_set[corner]);
          target = period + sign * period / 2.0;
          k = with_k ? $rtoi(k_expected + 0.5) : -1;
          start_cold($sformatf("preset half a period %s, %s 3.0 GHz, %s", sign > 0 ? "long" : "short",
                               corner_names[corner], k_text(k)));
          codes_for(target, band, tap);
          loop.load_preset(band, tap, 6'd32, k);
          begin_case(case_name);
          run_to_lock(LOCK_BUDGET + 100, 40);
          note($sformatf("preset band %0d tap %0d, lock at update %0d, restarts %0d, k %0d", band, tap, first_lock,
                         restarts, loop.logic_core.k_q));
          check_locked(LOCK_BUDGET, 2.0 * fine_set[corner]);
          check(restarts == 1, $sformatf("one restart of the search (%0d)", restarts));
        end
  endtask

  task automatic case_reference_step();
    set_line(1000.0 / 3.0, 100.0, 12.0, 0.8);
    start_cold("reference step 3.0 to 5.0 GHz");
    run_to_lock(LOCK_BUDGET, 20);
    check(first_lock >= 0, "locked at 3.0 GHz before the step");
    loop.period_ps = 200.0;
    begin_case(case_name);
    while (loop.lock && case_updates < 40)
      run_updates(1);
    note($sformatf("lock cleared %0d updates after the step", case_updates));
    check(!loop.lock && case_updates <= STEP_CLEAR, $sformatf("lock cleared within %0d updates (%0d)", STEP_CLEAR, case_updates));
    run_to_lock(LOCK_BUDGET + 100, 40);
    note($sformatf("relock at update %0d after the step, restarts %0d, delay %0.1f ps", first_lock, restarts,
                   loop.delay_ps));
    check(lol_events >= 1, "lol asserted after the step");
    check(restarts == 1, $sformatf("the search restarted once (%0d)", restarts));
    check_locked(LOCK_BUDGET, 2.0 * 0.8);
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
    // tracking up to the first reversal, which starts the calibration
    for (i = 0; i < 60 && state_now() == 3'd5; i++) begin
      run_updates(1);
      if (loop.fine > fine_peak && state_now() == 3'd5)
        fine_peak = loop.fine;
    end
    note($sformatf("tap %0d fine %0d, highest fine %0d, tap moves %0d before calibration at update %0d", loop.tap,
                   loop.fine, fine_peak, tap_moves, case_updates));
    check(tap_moves == 0 && fine_peak > 55, $sformatf("no hand-off above fine 55 (peak %0d, %0d tap moves)",
                                                      fine_peak, tap_moves));
    check(first_lock < 0 && state_now() == 3'd3, "calibration at the first reversal, before lock");
    run_to_lock(LOCK_BUDGET, 20);
    note($sformatf("lock at update %0d, tap %0d fine %0d, k %0d", first_lock, loop.tap, loop.fine, loop.logic_core.k_q));
    check(first_lock >= 0 && lol_events == 0 && loop.logic_core.k_q >= 18 && loop.logic_core.k_q <= 22,
          $sformatf("locked after calibrating k 20 (k %0d)", loop.logic_core.k_q));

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
    run_to_lock(LOCK_BUDGET, 20);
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

  // CASES ON THE MEASURED LINE TABLES
  real band_offsets [0:2] = '{0.0, 1.5, -1.5};

  // Lock on a whole number of periods with the error of a locked loop
  task automatic check_table_lock(input int budget, input int corner, input int periods);
    int held;
    check(first_lock >= 0 && first_lock <= budget, $sformatf("lock within %0d updates (at %0d)", budget, first_lock));
    check(cal_fail_seen == 0, "no cal_fail");
    held = $rtoi(loop.delay_ps / loop.period_ps + 0.5);
    check(held == periods, $sformatf("lock on %0d period(s) (%0.1f ps at %0.1f ps)", periods, loop.delay_ps,
                                     loop.period_ps));
    check(mean_err() < 2.0 * table_fine_step[corner] && mean_err() > -2.0 * table_fine_step[corner],
          $sformatf("mean locked error %0.2f ps within two fine steps", mean_err()));
  endtask

  task automatic case_table_cold_starts();
    int  corner, offset, step, periods;
    real frequency;
    for (corner = 0; corner < 3; corner++)
      for (offset = 0; offset < 3; offset++)
        for (step = 0; step <= 8; step++) begin
          frequency = 3.0 + 0.25 * step;
          set_tables(1000.0 / frequency, corner, band_offsets[offset]);
          periods = periods_expected(1000.0 / frequency);
          start_cold($sformatf("table cold start %s, bands %+0.1f steps, %0.2f GHz", table_corners[corner],
                               band_offsets[offset], frequency));
          run_to_lock(LOCK_BUDGET + 50, 40);
          note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d, f1 %0.2f, %0d period(s)", first_lock,
                         loop.band, loop.tap, loop.fine, loop.logic_core.k_q, loop.logic_core.f1_q / 4.0, periods));
          check_table_lock(LOCK_BUDGET, corner, periods);
          check(lock_drops == 0 && lol_events == 0, "lock held");
        end
  endtask

  task automatic case_table_range_floor();
    set_tables(200.0, 1, 0.0);
    start_cold("5.0 GHz on the ss tables");
    run_to_lock(LOCK_BUDGET + 50, 40);
    note($sformatf("band 0 tap 2 fine 32 is %0.1f ps; lock at update %0d, band %0d tap %0d fine %0d", table_delay(0, 2, 32),
                   first_lock, loop.band, loop.tap, loop.fine));
    check(periods_expected(200.0) == 2, "the first transition lies below position 3");
    check_table_lock(LOCK_BUDGET, 1, 2);
    check(loop.tap >= 3, $sformatf("three taps below the lock tap (tap %0d)", loop.tap));
  endtask

  task automatic case_table_dither();
    int  corner, step;
    real frequency;
    for (corner = 0; corner < 3; corner++)
      for (step = 0; step <= 2; step++) begin
        frequency = 3.0 + 1.0 * step;
        set_tables(1000.0 / frequency, corner, 0.0);
        start_cold($sformatf("locked dither %s %0.1f GHz", table_corners[corner], frequency));
        run_to_lock(LOCK_BUDGET + 50, 20);
        dither_on = 1;
        run_updates(300);
        note($sformatf("fine %0d to %0d over %0d locked updates, lock drops %0d", dither_low, dither_high,
                       dither_updates, lock_drops));
        check(first_lock >= 0 && dither_updates == 300 && lock_drops == 0, "lock held for 300 updates");
        check(dither_high - dither_low <= 1, $sformatf("dither on two adjacent codes (%0d to %0d)", dither_low,
                                                       dither_high));
      end
  endtask

  // Lock must follow the rules from every way into it: 8 updates with no tap move before
  // it rises, and the two-code dither within 20 updates after.
  task automatic check_entry(input string entry);
    int previous, still;
    still = 0;
    while (!loop.lock && case_updates < LOCK_BUDGET + 100) begin
      previous = position_now();
      run_updates(1);
      if (position_now() != previous)
        still = 0;
      else
        still++;
    end
    check(loop.lock && still >= 7, $sformatf("%s: lock with no tap move in the 8 updates before (%0d)", entry, still));
    run_updates(20);
    dither_on   = 1;
    dither_low  = 63;
    dither_high = 0;
    run_updates(60);
    dither_on = 0;
    note($sformatf("%s: fine %0d to %0d after the entry", entry, dither_low, dither_high));
    check(loop.lock && dither_high - dither_low <= 1, $sformatf("%s: two-code dither after the entry", entry));
  endtask

  task automatic case_table_lock_rules();
    logic [1:0] band;
    logic [3:0] tap;
    logic [5:0] fine;
    int start;

    // entries into lock
    set_tables(250.0, 0, 0.0);
    start_cold("lock entry from a cold start");
    check_entry("cold start");

    table_codes_for(250.0 + 6.0 * table_fine_step[0], band, tap, fine);
    loop.load_preset(band, tap, fine);
    begin_case("lock entry from a preset 6 codes late with the kept k");
    check_entry("kept-k preset");

    start_cold("lock entry from a half-period preset");
    table_codes_for(375.0, band, tap, fine);
    loop.load_preset(band, tap, fine);
    begin_case(case_name);
    check_entry("half-period preset");
    check(loop.logic_core.k_cal_q && restarts == 1, $sformatf("k calibrated after one restart of the search (%0d)", restarts));

    // 4.0 to 3.8 GHz: the code leaves the locked swing
    loop.period_ps = 1000.0 / 3.8;
    begin_case("reference step 4.0 to 3.8 GHz on the tt tables");
    while (loop.lock && case_updates < 40)
      run_updates(1);
    note($sformatf("lock cleared %0d updates after the step", case_updates));
    check(!loop.lock && case_updates <= STEP_CLEAR, $sformatf("lock cleared within %0d updates (%0d)", STEP_CLEAR, case_updates));
    check_entry("relock after 4.0 to 3.8 GHz");
    check_table_lock(LOCK_BUDGET, 0, 1);

    // 3 to 5 GHz
    set_tables(1000.0 / 3.0, 0, 0.0);
    start_cold("reference step 3.0 to 5.0 GHz on the tt tables");
    run_to_lock(LOCK_BUDGET, 20);
    check(first_lock >= 0, "locked at 3.0 GHz before the step");
    loop.period_ps = 200.0;
    begin_case(case_name);
    while (loop.lock && case_updates < 40)
      run_updates(1);
    note($sformatf("lock cleared %0d updates after the step", case_updates));
    check(!loop.lock && case_updates <= STEP_CLEAR, $sformatf("lock cleared within %0d updates (%0d)", STEP_CLEAR, case_updates));
    run_to_lock(LOCK_BUDGET + 50, 40);
    note($sformatf("relock at update %0d, band %0d tap %0d fine %0d, delay %0.1f ps", first_lock, loop.band, loop.tap,
                   loop.fine, loop.delay_ps));
    check(lol_events >= 1, "lol asserted after the step");
    check(first_lock >= 0 && cal_fail_seen == 0, "relocked");
  endtask

  // Sampler noise of 0.3 ps rms on a fixed seed must not clear lock.
  task automatic case_table_noise();
    int corner;
    for (corner = 0; corner < 3; corner++) begin
      set_tables(250.0, corner, 0.0);
      start_cold($sformatf("2000 locked updates with 0.3 ps rms noise, %s", table_corners[corner]));
      loop.sampler.noise_seed   = 7 + corner;
      loop.sampler.noise_rms_ps = 0.3;
      run_to_lock(LOCK_BUDGET + 50, 20);
      check(first_lock >= 0, "locked with noise");
      begin_case(case_name);
      dither_on = 1;
      run_updates(2000);
      note($sformatf("lock drops %0d, lol %0d, fine %0d to %0d, peak error %0.2f ps", lock_drops, lol_events,
                     dither_low, dither_high, err_peak));
      check(lock_drops == 0 && lol_events == 0 && loop.lock, $sformatf("lock held for 2000 updates (%0d drops)",
                                                                        lock_drops));
      check(dither_high - dither_low <= 2, $sformatf("fine codes high less low %0d (%0d to %0d)", dither_high - dither_low,
                                                     dither_low, dither_high));
    end
  endtask

  // The locked dither counted from the update that asserts lock, without noise and with
  // 0.3 ps rms sampler noise on three seeds
  task automatic case_table_lock_dither();
    int  corner, step, seed;
    real frequency;
    for (corner = 0; corner < 3; corner++) begin
      for (step = 0; step <= 2; step++) begin
        frequency = 3.0 + 1.0 * step;
        set_tables(1000.0 / frequency, corner, 0.0);
        start_cold($sformatf("dither from the lock update, %s %0.1f GHz", table_corners[corner], frequency));
        check_from_lock(0);
      end
      for (seed = 0; seed < 3; seed++) begin
        set_tables(250.0, corner, 0.0);
        start_cold($sformatf("dither from the lock update with 0.3 ps rms noise, %s seed %0d", table_corners[corner],
                             21 + seed));
        loop.sampler.noise_seed   = 21 + seed;
        loop.sampler.noise_rms_ps = 0.3;
        check_from_lock(1);
      end
    end
  endtask

  task automatic check_from_lock(input bit noisy);
    run_to_lock(LOCK_BUDGET + 50, 0);
    run_updates(300);
    note($sformatf("lock at update %0d, fine %0d to %0d over %0d locked updates, lock drops %0d, tap moves %0d",
                   first_lock, held_low, held_high, held_updates, lock_drops, held_tap_moves));
    check(first_lock >= 0 && held_updates >= 300 && held_tap_moves == 0, $sformatf(
          "lock held for 300 updates with no tap move (%0d, %0d moves)", held_updates, held_tap_moves));
    check(held_high - held_low <= (noisy ? 2 : 1), $sformatf("fine codes high less low from the lock update %0d (%0d to %0d)",
                                                             held_high - held_low, held_low, held_high));
  endtask

  // Fine code at which a tap's delay equals the period, interpolated, or -1 outside the fine range
  function automatic real lock_code(input int band, input int tap, input real period);
    int f;
    for (f = 0; f < 63; f++)
      if (table_delay(band, tap, f) <= period && table_delay(band, tap, f + 1) > period)
        return f + (period - table_delay(band, tap, f)) / (table_delay(band, tap, f + 1) - table_delay(band, tap, f));
    return -1.0;
  endfunction

  // Ramp the period by rate ps an update until the tap moves, then hold it for settle updates.
  // The shift is the fine code change the hand-off made against the move it stood for.
  task automatic cross_boundary(input real rate, input int settle, output int shift, output real step,
                                output real landing);
    int  i, tap_from, fine_from;
    real lock_from;
    tap_from  = loop.tap;
    fine_from = loop.fine;
    lock_from = 0.0;
    // The ramp slows to a tenth within six codes of a hand-off point, so the hand-off comes
    // from a still dither.
    for (i = 0; i < 4000 && loop.tap == tap_from; i++) begin
      fine_from = loop.fine;
      lock_from = lock_code(loop.band, tap_from, loop.period_ps);
      loop.period_ps += loop.fine > 14 && loop.fine < 49 ? rate : 0.1 * rate;
      run_updates(1);
    end
    if (loop.tap == tap_from) begin
      shift   = -1;
      step    = 0.0;
      landing = 99.0;
    end else begin
      shift   = loop.tap > tap_from ? fine_from + 1 - loop.fine : loop.fine - (fine_from - 1);
      step    = loop.tap > tap_from ? lock_from - lock_code(loop.band, loop.tap, loop.period_ps)
                                    : lock_code(loop.band, loop.tap, loop.period_ps) - lock_from;
      landing = loop.fine - lock_code(loop.band, loop.tap, loop.period_ps);
    end
    run_updates(settle);
  endtask

  // Hand-offs across one tap boundary, up and down and up again, with the boundary's step
  // moved by 5 codes either way from the measured tables and with it as measured
  int step_errors [0:2] = '{0, 5, -5};

  task automatic case_table_handoff();
    int  corner, error, crossing, lock_tap, boundary, shift, drops_before, k;
    bit  up_first;
    real rate, step, landing;
    for (corner = 0; corner < 3; corner++) begin
      set_tables(250.0, corner, 0.0);
      start_cold($sformatf("calibration for the hand-off cases, %s", table_corners[corner]));
      run_to_lock(LOCK_BUDGET + 50, 20);
      lock_tap = loop.tap;
      up_first = loop.logic_core.cal_down_q;
      boundary = up_first ? lock_tap + 1 : lock_tap;
      check(first_lock >= 0 && boundary >= 1 && boundary <= 15, $sformatf(
            "locked with a boundary on the side away from the calibration (tap %0d)", lock_tap));
      for (error = 0; error < 3; error++) begin
        set_tables(250.0, corner, 0.0);
        loop.line.move_tap_step(loop.band, boundary, step_errors[error] * table_fine_step[corner], up_first);
        start_cold($sformatf("hand-offs at band %0d taps %0d and %0d, step %+0d codes from the tables, %s",
                             loop.band, boundary - 1, boundary, step_errors[error], table_corners[corner]));
        run_to_lock(LOCK_BUDGET + 50, 20);
        k = loop.logic_core.k_q;
        check(first_lock >= 0 && loop.tap == lock_tap, $sformatf("locked at tap %0d (tap %0d)", lock_tap, loop.tap));
        rate = (up_first ? 0.1 : -0.1) * table_fine_step[corner];
        for (crossing = 1; crossing <= 3; crossing++) begin
          drops_before = lock_drops;
          cross_boundary(rate, 80, shift, step, landing);
          note($sformatf("crossing %0d %s: shift %0d codes for a step of %0.2f, k %0d, lands %+0.2f codes from lock, lock drops %0d, learned %0d",
                         crossing, rate > 0.0 ? "up" : "down", shift, step, k, landing, lock_drops - drops_before,
                         loop.logic_core.adjust_q[boundary - 1]));
          if (step_errors[error] == 0)
            check(shift == k, $sformatf("crossing %0d shifted by k (%0d, k %0d)", crossing, shift, k));
          else if (crossing == 1)
            check(shift == k, $sformatf("first crossing shifted by k (%0d, k %0d)", shift, k));
          else begin
            check(shift - step <= 1.0 && shift - step >= -1.0, $sformatf(
                  "crossing %0d shifted within one code of the step (%0d for %0.2f)", crossing, shift, step));
            check(lock_drops == drops_before, $sformatf("lock held through crossing %0d", crossing));
          end
          rate = -rate;
        end
        if (step_errors[error] == 0)
          check(loop.logic_core.adjust_q[boundary - 1] == 0, "nothing learned without a step error");
      end
    end
  endtask

  // Presets at 0.5 T and 1.5 T and one fine code either side, with no calibrated k and with k
  task automatic case_table_presets();
    int  corner, half, side, periods, with_k, k;
    real period, target;
    logic [1:0] band;
    logic [3:0] tap;
    logic [5:0] fine;
    int code;
    period = 1000.0 / 3.0;
    for (corner = 0; corner < 3; corner++)
      for (with_k = 0; with_k < 2; with_k++)
        for (half = 0; half < 2; half++)
          for (side = -1; side <= 1; side++) begin
            set_tables(period, corner, 0.0);
            target = (half == 0 ? 0.5 : 1.5) * period;
            table_codes_for(target, band, tap, fine);
            code = fine + side;
            if (code < 0)  code = 0;
            if (code > 63) code = 63;
            k = with_k ? $rtoi(table_step[corner] / table_fine_step[corner] + 0.5) : -1;
            start_cold($sformatf("preset %s T %+0d code, %s 3.0 GHz, %s", half == 0 ? "0.5" : "1.5", side,
                                 table_corners[corner], k_text(k)));
            loop.load_preset(band, tap, 6'(code), k);
            begin_case(case_name);
            run_to_lock(LOCK_BUDGET + 100, 40);
            periods = $rtoi(loop.delay_ps / period + 0.5);
            note($sformatf("band %0d tap %0d fine %0d is %0.1f ps for %0.1f ps; lock at update %0d, %0d period(s), restarts %0d, k %0d",
                           band, tap, code, table_delay(band, tap, code), target, first_lock, periods, restarts,
                           loop.logic_core.k_q));
            check(first_lock >= 0 && first_lock <= LOCK_BUDGET, $sformatf("lock within %0d updates (at %0d)",
                                                                          LOCK_BUDGET, first_lock));
            check(cal_fail_seen == 0, "no cal_fail");
            check(periods == periods_expected(period), $sformatf("lock on %0d period(s)", periods));
            check(mean_err() < 2.0 * table_fine_step[corner] && mean_err() > -2.0 * table_fine_step[corner],
                  $sformatf("mean locked error %0.2f ps within two fine steps", mean_err()));
          end
  endtask

  // RECOVERY, PRESETS WITH K, LOCK_CFG AND CALIBRATION CHECK
  // Reference steps while locked relock on the period a cold start finds, by tracking or through one restart.
  real step_from [0:3] = '{3.0, 3.0, 5.0, 4.0};
  real step_to   [0:3] = '{4.6, 5.0, 3.0, 3.8};

  task automatic case_table_steps();
    int corner, step, periods;
    for (corner = 0; corner < 3; corner++)
      for (step = 0; step < 4; step++) begin
        set_tables(1000.0 / step_from[step], corner, 0.0);
        start_cold($sformatf("reference step %0.1f to %0.1f GHz while locked, %s", step_from[step], step_to[step],
                             table_corners[corner]));
        run_to_lock(LOCK_BUDGET + 50, 40);
        check(first_lock >= 0 && loop.lock, "locked before the step");
        loop.period_ps = 1000.0 / step_to[step];
        periods = periods_expected(loop.period_ps);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET + 100, 40);
        note($sformatf("relock at update %0d after the step, restarts %0d, lol %0d, band %0d tap %0d fine %0d, delay %0.1f ps, k %0d",
                       first_lock, restarts, lol_events, loop.band, loop.tap, loop.fine, loop.delay_ps,
                       loop.logic_core.k_q));
        check(restarts <= 1, $sformatf("at most one restart of the search (%0d restarts)", restarts));
        check_table_lock(LOCK_BUDGET, corner, periods);
      end
  endtask

  // The search after a preset without k at a band end, where calibration could not step its tap
  task automatic case_band_end_presets();
    int corner, which, position;
    real lock_position;
    for (corner = 0; corner < 3; corner++)
      for (which = 0; which < 2; which++) begin
        lock_position = which == 0 ? 9.5 : 15.5;
        set_line(250.0, fixed_for(250.0, 0, 32.0, coarse_set[corner], fine_set[corner])
                        - lock_position * coarse_set[corner], coarse_set[corner], fine_set[corner]);
        start_cold($sformatf("preset %s fine 32, lock at position %0.1f, %s", which == 0 ? "band 1 tap 0" : "band 0 tap 15",
                             lock_position, corner_names[corner]));
        if (which == 0)
          loop.load_preset(2'd1, 4'd0, 6'd32);
        else
          loop.load_preset(2'd0, 4'd15, 6'd32);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET + 50, 40);
        position = position_now();
        note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d, restarts %0d", first_lock, loop.band,
                       loop.tap, loop.fine, loop.logic_core.k_q, restarts));
        check_locked(LOCK_BUDGET, 2.0 * fine_set[corner]);
        check(loop.logic_core.k_cal_q && loop.logic_core.k_q >= $rtoi(k_expected) - 2
              && loop.logic_core.k_q <= $rtoi(k_expected) + 3, $sformatf("k within 2 codes of %0.1f (%0d)", k_expected,
                                                                     loop.logic_core.k_q));
      end
  endtask

  // A preset near lock, with and without k, then the drift ramps of case 7
  task automatic case_preset_ramps();
    int with_k, offset, start_band;
    for (with_k = 0; with_k < 2; with_k++)
      foreach (offset_set[i]) begin
        offset = offset_set[i];
        set_line(250.0, fixed_for(250.0, 10, 35.0, 12.0, 0.8), 12.0, 0.8);
        start_cold($sformatf("preset %0d codes from lock %s, then drift ramps", offset, with_k ? "with k 15" : "without k"));
        loop.load_preset(2'd0, 4'd10, 6'(35 + offset), with_k ? 15 : -1);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET, 20);
        note($sformatf("lock at update %0d, tap moves %0d, k %0d calibrated %0d", first_lock, tap_moves,
                       loop.logic_core.k_q, loop.logic_core.k_cal_q));
        check(first_lock >= 0 && first_lock <= LOCK_BUDGET && loop.logic_core.k_cal_q, "locked with k calibrated");
        if (with_k)
          check(first_lock <= 20 && tap_moves == 0, $sformatf("lock within 20 updates with no tap move (%0d, %0d moves)",
                                                                first_lock, tap_moves));
        start_band = loop.band;
        begin_case(case_name);
        ramp_scale(1.0, 1.1, 300);
        ramp_scale(1.1, 0.9, 600);
        ramp_scale(0.9, 1.0, 300);
        note($sformatf("final tap %0d fine %0d, lock drops %0d, lol %0d, peak error %0.2f ps", loop.tap, loop.fine,
                       lock_drops, lol_events, err_peak));
        check(lock_drops == 0 && lol_events == 0 && loop.lock, "lock held through +-10% ramps");
        check(loop.band == start_band && restarts == 0, "no restart");
        check(err_peak < 6.0 * 0.8, $sformatf("error within 6 fine steps during the ramps (%0.2f ps)", err_peak));
      end
  endtask

  // LOCK_CFG written to 0 while locked reads back the floors and holds lock through sampler noise.
  task automatic case_lock_cfg_floor();
    logic [15:0] readback;
    set_tables(250.0, 0, 0.0);
    start_cold("LOCK_CFG written to 0 while locked, tt 4 GHz with 0.3 ps rms noise");
    loop.sampler.noise_seed   = 31;
    loop.sampler.noise_rms_ps = 0.3;
    run_to_lock(LOCK_BUDGET + 50, 20);
    check(first_lock >= 0, "locked before the write");
    loop.write_reg(7'h04, 16'h0000);
    loop.reg_addr = 7'h04;
    #1;
    readback = loop.reg_rdata;
    loop.reg_addr = 7'h01;
    check(readback == 16'h1808, $sformatf("LOCK_CFG reads back loss 24 and lock 8 (0x%04x)", readback));
    begin_case(case_name);
    run_updates(2000);
    note($sformatf("lock drops %0d, lol %0d, tap moves %0d, restarts %0d", lock_drops, lol_events, tap_moves, restarts));
    check(lol_events == 0 && loop.lock, $sformatf("no lol over 2000 noisy updates (%0d)", lol_events));
    check(tap_moves == 0 && restarts == 0, $sformatf("no tap move and no restart (%0d moves)", tap_moves));
  endtask

  // A reference step at f1, at f2 or at the return to the found tap must end in a right k.
  real cal_step_to [0:3] = '{3.8, 3.97, 4.03, 4.2};
  string cal_points [0:2] = '{"f1", "f2", "the return"};

  task automatic case_calibration_steps();
    int corner, point, step, k_true, limit;
    logic [2:0] target_state;
    real lo_code, hi_code;
    int  lo_tap, hi_tap;
    for (corner = 0; corner < 3; corner++)
      for (point = 0; point < 3; point++)
        for (step = 0; step < 4; step++) begin
          set_tables(250.0, corner, 0.0);
          start_cold($sformatf("reference step 4.0 to %0.2f GHz at %s, %s", cal_step_to[step], cal_points[point],
                               table_corners[corner]));
          target_state = point == 0 ? 3'd3 : point == 1 ? 3'd4 : 3'd7;
          limit = 0;
          while (state_now() != target_state && limit < LOCK_BUDGET) begin
            run_updates(1);
            limit++;
          end
          // at f1 the step comes in the middle of its tracking
          if (point == 0)
            run_updates(12);
          check(state_now() == target_state, $sformatf("reached %s (state %0d)", cal_points[point], state_now()));
          loop.period_ps = 1000.0 / cal_step_to[step];
          begin_case(case_name);
          run_to_lock(LOCK_BUDGET + 150, 40);
          lo_tap  = loop.logic_core.cal_down_q ? loop.logic_core.cal_tap_q - 1 : loop.logic_core.cal_tap_q;
          hi_tap  = lo_tap + 1;
          lo_code = lock_code(loop.band, lo_tap, loop.period_ps);
          hi_code = lock_code(loop.band, hi_tap, loop.period_ps);
          k_true  = $rtoi(lo_code - hi_code + 0.5);
          note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d for %0.2f (taps %0d and %0d), check misses %0d, restarts %0d",
                         first_lock, loop.band, loop.tap, loop.fine, loop.logic_core.k_q, lo_code - hi_code, lo_tap,
                         hi_tap, check_misses, restarts));
          check(first_lock >= 0 && cal_fail_seen == 0, "locked with no cal_fail");
          check(lo_code >= 0.0 && hi_code >= 0.0 && loop.logic_core.k_q >= k_true - 2 && loop.logic_core.k_q <= k_true + 2,
                $sformatf("k within 2 codes of the step between the calibration taps (%0d for %0.2f)",
                          loop.logic_core.k_q, lo_code - hi_code));
        end
  endtask

  // DRIFT, BAND ENDS AND REFERENCE STEPS
  // A point of these cases that fails a check also prints one miss line with its figures.
  int point_failures;

  task automatic begin_point();
    point_failures = failures;
  endtask

  task automatic end_point(input int number, input string figures);
    if (failures > point_failures) begin
      $display("miss: case %0d, %s: %s", number, case_name, figures);
      $fdisplay(log_file, "miss: case %0d, %s: %s", number, case_name, figures);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Totals of the ramp runs of one point
  int  point_runs, point_unlocked, point_drops, point_lol, point_restarts;
  real point_peak;

  task automatic clear_point();
    point_runs     = 0;
    point_unlocked = 0;
    point_drops    = 0;
    point_lol      = 0;
    point_restarts = 0;
    point_peak     = 0.0;
  endtask

  // Lock from a cold start, then the ramps of case 7
  task automatic ramps_from_lock();
    bit locked;
    run_to_lock(LOCK_BUDGET + 50, 20);
    locked = first_lock >= 0 && loop.lock;
    note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d", first_lock, loop.band, loop.tap, loop.fine,
                   loop.logic_core.k_q));
    begin_case(case_name);
    ramp_scale(1.0, 1.1, 300);
    ramp_scale(1.1, 0.9, 600);
    ramp_scale(0.9, 1.0, 300);
    note($sformatf("after the ramps band %0d tap %0d fine %0d, lock drops %0d, lol %0d, restarts %0d, peak error %0.2f ps",
                   loop.band, loop.tap, loop.fine, lock_drops, lol_events, restarts, err_peak));
    point_runs++;
    if (!locked)
      point_unlocked++;
    point_drops    += lock_drops;
    point_lol      += lol_events;
    point_restarts += restarts;
    if (err_peak > point_peak)
      point_peak = err_peak;
  endtask

  task automatic check_ramp_point(input int number, input string name, input real fine_step);
    string figures;
    case_name = name;
    figures = $sformatf("%0d run(s), %0d not locked before the ramps, lock drops %0d, lol %0d, restarts %0d, peak error %0.2f ps (%0.1f fine steps)",
                        point_runs, point_unlocked, point_drops, point_lol, point_restarts, point_peak,
                        point_peak / fine_step);
    note(figures);
    check(point_unlocked == 0, $sformatf("locked before the ramps in every run (%0d not)", point_unlocked));
    check(point_drops == 0 && point_lol == 0, $sformatf("no lock drop and no lol through the ramps (%0d drops, %0d lol)",
                                                        point_drops, point_lol));
    check(point_restarts == 0, $sformatf("no restart (%0d)", point_restarts));
    check(point_peak < 6.0 * fine_step, $sformatf("error within 6 fine steps while locked (%0.2f ps)", point_peak));
    end_point(number, figures);
  endtask

  // Case 7's ramps on each corner's tables with sampler noise
  int  ramp_seeds [0:5] = '{41, 42, 43, 44, 45, 46};
  real ramp_frequencies [0:2] = '{3.0, 4.0, 5.0};

  task automatic case_table_ramps();
    int  corner, step;
    real frequency;
    for (corner = 0; corner < 3; corner++)
      for (step = 0; step < 3; step++) begin
        frequency = ramp_frequencies[step];
        begin_point();
        clear_point();
        foreach (ramp_seeds[i]) begin
          set_tables(1000.0 / frequency, corner, 0.0);
          start_cold($sformatf("ramps with 0.3 ps rms noise, %s %0.1f GHz, seed %0d", table_corners[corner], frequency,
                               ramp_seeds[i]));
          loop.sampler.noise_seed   = ramp_seeds[i];
          loop.sampler.noise_rms_ps = 0.3;
          ramps_from_lock();
        end
        check_ramp_point(24, $sformatf("ramps with 0.3 ps rms noise, %s %0.1f GHz", table_corners[corner], frequency),
                         table_fine_step[corner]);
      end
  endtask

  // Case 7's ramps on the nominal line tables and on them with each mismatch seed's band 0 coarse steps
  string mismatch_corners [0:1] = '{"tt", "ss"};
  int    mismatch_seeds [0:9] = '{1, 2, 3, 4, 5, 6, 7, 8, 9, 10};
  real   mismatch_frequencies [0:2] = '{3.0, 4.0, 5.0};
  real   file_fine_step;

  task automatic set_table_file(input real period, input string path);
    set_line(period, 0.0, 1.0, 1.0);
    loop.line.load_tables(path);
    loop.line.band_blank_edges = BLANK_EDGES;
    file_fine_step = loop.line.fine_delay[63] / 63.0;
    k_expected     = (loop.line.coarse_delay[0][15] - loop.line.coarse_delay[0][0]) / 15.0 / file_fine_step;
  endtask

  task automatic case_mismatch_ramps();
    int    corner;
    real   frequency;
    string path;
    for (corner = 0; corner < 2; corner++)
      foreach (mismatch_frequencies[j]) begin
        frequency = mismatch_frequencies[j];
        begin_point();
        clear_point();
        set_table_file(1000.0 / frequency, $sformatf("tests/cases/mismatch_tables/%s_nominal.txt", mismatch_corners[corner]));
        start_cold($sformatf("ramps on the %s nominal tables, %0.1f GHz", mismatch_corners[corner], frequency));
        ramps_from_lock();
        check_ramp_point(25, case_name, file_fine_step);

        begin_point();
        clear_point();
        foreach (mismatch_seeds[i]) begin
          path = $sformatf("tests/cases/mismatch_tables/%s_seed%0d.txt", mismatch_corners[corner], mismatch_seeds[i]);
          set_table_file(1000.0 / frequency, path);
          start_cold($sformatf("ramps on the %s mismatch seed %0d tables, %0.1f GHz", mismatch_corners[corner],
                               mismatch_seeds[i], frequency));
          ramps_from_lock();
        end
        check_ramp_point(25, $sformatf("ramps on the %s mismatch tables, %0.1f GHz", mismatch_corners[corner], frequency),
                         file_fine_step);
      end
  endtask

  // A preset with k at band 0 tap 15 on case 20's line, then delays ramped down by 10%
  task automatic case_band_end_ramp();
    int    corner, k, i, over;
    real   bound;
    string figures;
    for (corner = 0; corner < 3; corner++) begin
      set_line(250.0, fixed_for(250.0, 0, 32.0, coarse_set[corner], fine_set[corner]) - 15.5 * coarse_set[corner],
               coarse_set[corner], fine_set[corner]);
      k = $rtoi(k_expected + 0.5);
      start_cold($sformatf("preset band 0 tap 15 fine 32 with k %0d, lock at position 15.5, then a -10%% ramp, %s", k,
                           corner_names[corner]));
      begin_point();
      loop.load_preset(2'd0, 4'd15, 6'd32, k);
      begin_case(case_name);
      run_to_lock(LOCK_BUDGET + 50, 40);
      note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d", first_lock, loop.band, loop.tap, loop.fine,
                     loop.logic_core.k_q));
      check(first_lock >= 0 && loop.lock, "locked before the ramp");
      begin_case(case_name);
      bound = 6.0 * fine_set[corner];
      over  = 0;
      for (i = 1; i <= 400; i++) begin
        loop.line.scale = i < 300 ? 1.0 - 0.1 * i / 300.0 : 0.9;
        run_updates(1);
        if (loop.lock && magnitude(whole_err()) >= bound)
          over++;
        if (i % 25 == 0)
          note($sformatf("update %0d scale %0.3f band %0d tap %0d fine %0d lock %0d lol %0d error %+0.2f ps", i,
                         loop.line.scale, loop.band, loop.tap, loop.fine, loop.lock, loop.lol, whole_err()));
      end
      figures = $sformatf("peak error while locked %0.2f ps (%0.1f fine steps), %0d locked updates at 6 fine steps or more, lock drops %0d, lol %0d, restarts %0d, end at band %0d tap %0d fine %0d with error %+0.2f ps and lock %0d",
                          err_peak, err_peak / fine_set[corner], over, lock_drops, lol_events, restarts, loop.band,
                          loop.tap, loop.fine, whole_err(), loop.lock);
      note(figures);
      check(err_peak < bound, $sformatf("error within 6 fine steps while locked (%0.2f ps)", err_peak));
      check(lock_drops == 0 && lol_events == 0 && restarts == 0 && loop.lock,
            $sformatf("lock held through the ramp with no lol and no restart (%0d drops, %0d restarts)", lock_drops,
                      restarts));
      end_point(26, figures);
    end
  endtask

  // Lock within three codes of a band or line end, then a reference step that pushes past it.
  // The whole periods are the fewest that leave a fixed delay of 60 ps or more.
  int  limit_band [0:2] = '{0, 3, 0};
  int  limit_tap  [0:2] = '{15, 15, 0};
  real limit_code [0:2] = '{60.5, 60.5, 2.5};
  real limit_step [0:2] = '{1.04, 1.04, 0.96};   // period factor

  task automatic case_limit_steps();
    int    corner, point, periods, position, k, cleared, i, held;
    real   t_coarse, t_fine;
    string figures;
    for (corner = 0; corner < 3; corner++)
      for (point = 0; point < 3; point++) begin
        t_coarse = coarse_set[corner];
        t_fine   = fine_set[corner];
        position = 10 * limit_band[point] + limit_tap[point];
        periods  = 1;
        while (periods * 250.0 - position * t_coarse - limit_code[point] * t_fine < 60.0)
          periods++;
        set_line(250.0, periods * 250.0 - position * t_coarse - limit_code[point] * t_fine, t_coarse, t_fine);
        k = $rtoi(k_expected + 0.5);
        start_cold($sformatf("step of the period by %0.2f, locked at band %0d tap %0d fine %0.1f on %0d period(s), %s",
                             limit_step[point], limit_band[point], limit_tap[point], limit_code[point], periods,
                             corner_names[corner]));
        begin_point();
        loop.load_preset(2'(limit_band[point]), 4'(limit_tap[point]), 6'($rtoi(limit_code[point])), k);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET + 50, 40);
        note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d", first_lock, loop.band, loop.tap, loop.fine,
                       loop.logic_core.k_q));
        check(first_lock >= 0 && loop.lock, "locked before the step");

        loop.period_ps = 250.0 * limit_step[point];
        begin_case(case_name);
        cleared = -1;
        for (i = 0; i < 100 && cleared < 0; i++) begin
          run_updates(1);
          if (!loop.lock)
            cleared = case_updates;
        end
        note($sformatf("lock cleared at update %0d after the step, band %0d tap %0d fine %0d, peak error while locked %0.2f ps",
                       cleared, loop.band, loop.tap, loop.fine, err_peak));
        run_to_lock(LOCK_BUDGET + 100, 40);
        held = $rtoi(loop.delay_ps / loop.period_ps + 0.5);
        figures = $sformatf("lock cleared %0d updates after the step, lol %0d, restarts %0d, relock at update %0d on %0d period(s) at band %0d tap %0d fine %0d, mean error %0.2f ps",
                            cleared, lol_events, restarts, first_lock, held, loop.band, loop.tap, loop.fine, mean_err());
        note(figures);
        check(cleared >= 0, "lock cleared after the step");
        // A preset at band 0 tap 15 is re-expressed into band 1, so only a line end pins the code.
        if (limit_band[point] != 0 || limit_tap[point] != 15)
          check(lol_events >= 1, "lol asserted after the step");
        check(first_lock >= 0 && first_lock <= LOCK_BUDGET, $sformatf("relock within %0d updates of the step (at %0d)",
                                                                     LOCK_BUDGET, first_lock));
        check(cal_fail_seen == 0, "no cal_fail");
        check(mean_err() < 2.0 * t_fine && mean_err() > -2.0 * t_fine,
              $sformatf("mean locked error %0.2f ps within two fine steps", mean_err()));
        end_point(27, figures);
      end
  endtask

  // A 3.0 to 4.6 GHz step some updates after CAL_CHECK hands over to tracking. Lock follows the
  // hand-over by about ten updates on the tables, so the step after 5 falls before lock.
  int step_delays [0:1] = '{20, 5};

  task automatic case_step_after_calibration();
    int    corner, i, periods, ended_at;
    bit    ended, locked_at_step;
    logic [2:0] state_then;
    string figures;
    for (corner = 0; corner < 3; corner++)
      foreach (step_delays[j]) begin
        set_tables(1000.0 / 3.0, corner, 0.0);
        start_cold($sformatf("reference step 3.0 to 4.6 GHz %0d updates after calibration, %s", step_delays[j],
                             table_corners[corner]));
        begin_point();
        ended = 0;
        for (i = 0; i < LOCK_BUDGET + 100 && !ended; i++) begin
          state_then = state_now();
          run_updates(1);
          ended = state_then == 3'd7 && state_now() == 3'd5;
        end
        ended_at = case_updates;
        check(ended, "calibration ended");
        run_updates(step_delays[j]);
        locked_at_step = loop.lock;
        note($sformatf("calibration ended at update %0d with k %0d, first lock at update %0d, at the step band %0d tap %0d fine %0d, lock %0d",
                       ended_at, loop.logic_core.k_q, first_lock, loop.band, loop.tap, loop.fine, locked_at_step));
        loop.period_ps = 1000.0 / 4.6;
        periods = periods_expected(loop.period_ps);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET + 100, 40);
        figures = $sformatf("lock %0d at the step, relock at update %0d after it on %0d period(s) (%0d expected), lol %0d, restarts %0d, band %0d tap %0d fine %0d",
                            locked_at_step, first_lock, $rtoi(loop.delay_ps / loop.period_ps + 0.5), periods, lol_events,
                            restarts, loop.band, loop.tap, loop.fine);
        note(figures);
        check_table_lock(LOCK_BUDGET, corner, periods);
        end_point(28, figures);
      end
  endtask

  // Case 20's presets, then case 7's ramps
  task automatic case_band_end_preset_ramps();
    int    corner, which, start_band;
    real   lock_position;
    string figures, preset;
    for (corner = 0; corner < 3; corner++)
      for (which = 0; which < 2; which++) begin
        lock_position = which == 0 ? 9.5 : 15.5;
        preset = "band 0 tap 15";
        if (which == 0)
          preset = "band 1 tap 0";
        set_line(250.0, fixed_for(250.0, 0, 32.0, coarse_set[corner], fine_set[corner])
                        - lock_position * coarse_set[corner], coarse_set[corner], fine_set[corner]);
        start_cold($sformatf("preset %s fine 32, lock at position %0.1f, then drift ramps, %s", preset, lock_position,
                             corner_names[corner]));
        begin_point();
        if (which == 0)
          loop.load_preset(2'd1, 4'd0, 6'd32);
        else
          loop.load_preset(2'd0, 4'd15, 6'd32);
        begin_case(case_name);
        run_to_lock(LOCK_BUDGET + 50, 40);
        note($sformatf("lock at update %0d, band %0d tap %0d fine %0d, k %0d", first_lock, loop.band, loop.tap, loop.fine,
                       loop.logic_core.k_q));
        check(first_lock >= 0 && loop.lock, "locked before the ramps");
        start_band = loop.band;
        begin_case(case_name);
        ramp_scale(1.0, 1.1, 300);
        ramp_scale(1.1, 0.9, 600);
        ramp_scale(0.9, 1.0, 300);
        figures = $sformatf("band %0d to %0d, final tap %0d fine %0d, lock drops %0d, lol %0d, restarts %0d, peak error %0.2f ps",
                            start_band, loop.band, loop.tap, loop.fine, lock_drops, lol_events, restarts, err_peak);
        note(figures);
        check(lock_drops == 0 && lol_events == 0 && loop.lock, "lock held through +-10% ramps");
        check(loop.band == start_band && restarts == 0, "no restart");
        check(err_peak < 6.0 * fine_set[corner], $sformatf("error within 6 fine steps during the ramps (%0.2f ps)",
                                                           err_peak));
        end_point(29, figures);
      end
  endtask

  // cal_fail with t_fine 2.4 ps, then t_fine 0.8 ps and CTRL written 0 and 1
  task automatic case_cal_fail_enable();
    int          i, both, settled;
    bit          failed;
    logic [15:0] status;
    string       figures;
    set_line(250.0, 100.0, 12.0, 2.4);
    start_cold("cal_fail, then the fine step mended and enable cleared and set");
    begin_point();
    run_updates(600);
    failed = loop.logic_core.cal_fail_q;
    note($sformatf("cal_fail %0d, state %0d after 600 updates with t_fine 2.4 ps", failed, state_now()));
    check(failed && first_lock < 0, "cal_fail set and no lock with t_fine 2.4 ps");

    loop.line.t_fine = 0.8;
    k_expected       = 12.0 / 0.8;
    loop.write_reg(7'h00, 16'h0000);
    run_updates(4);
    loop.write_reg(7'h00, 16'h0001);
    begin_case(case_name);
    both    = 0;
    settled = 0;
    for (i = 0; i < LOCK_BUDGET + 100 && settled < 40; i++) begin
      run_updates(1);
      if (loop.lock && (loop.logic_core.cal_fail_q || loop.cal_fail))
        both++;
      if (first_lock >= 0)
        settled++;
    end
    loop.reg_addr = 7'h01;
    #1;
    status = loop.reg_rdata;
    figures = $sformatf("lock at update %0d after the enable, STATUS lock %0d cal_fail %0d, %0d updates with lock and cal_fail, k %0d calibrated %0d",
                        first_lock, status[0], status[2], both, loop.logic_core.k_q, loop.logic_core.k_cal_q);
    note(figures);
    check(first_lock >= 0 && first_lock <= LOCK_BUDGET, $sformatf("lock within %0d updates of the enable (at %0d)",
                                                                  LOCK_BUDGET, first_lock));
    check(status[0] && !status[2], $sformatf("STATUS reads lock 1 and cal_fail 0 (lock %0d, cal_fail %0d)", status[0],
                                             status[2]));
    check(both == 0, $sformatf("never lock with cal_fail (%0d updates)", both));
    check(loop.logic_core.k_cal_q && loop.logic_core.k_q >= 13 && loop.logic_core.k_q <= 17,
          $sformatf("k within 2 codes of 15 (%0d)", loop.logic_core.k_q));
    end_point(30, figures);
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

    read_line_tables();
    if (only_case == 0 || only_case == 11) case_table_cold_starts();
    if (only_case == 0 || only_case == 12) case_table_range_floor();
    if (only_case == 0 || only_case == 13) case_table_dither();
    if (only_case == 0 || only_case == 14) case_table_lock_rules();
    if (only_case == 0 || only_case == 15) case_table_noise();
    if (only_case == 0 || only_case == 16) case_table_presets();
    if (only_case == 0 || only_case == 17) case_table_lock_dither();
    if (only_case == 0 || only_case == 18) case_table_handoff();
    if (only_case == 0 || only_case == 19) case_table_steps();
    if (only_case == 0 || only_case == 20) case_band_end_presets();
    if (only_case == 0 || only_case == 21) case_preset_ramps();
    if (only_case == 0 || only_case == 22) case_lock_cfg_floor();
    if (only_case == 0 || only_case == 23) case_calibration_steps();
    if (only_case == 0 || only_case == 24) case_table_ramps();
    if (only_case == 0 || only_case == 25) case_mismatch_ramps();
    if (only_case == 0 || only_case == 26) case_band_end_ramp();
    if (only_case == 0 || only_case == 27) case_limit_steps();
    if (only_case == 0 || only_case == 28) case_step_after_calibration();
    if (only_case == 0 || only_case == 29) case_band_end_preset_ramps();
    if (only_case == 0 || only_case == 30) case_cal_fail_enable();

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
