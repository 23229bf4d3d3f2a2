// Closed-loop model run configured from plusargs.
`timescale 1ps/1fs
module model_top;

  micskew_loop loop ();

  real   period_ps, t_fixed_ps, t_coarse_ps, t_fine_ps, pd_offset_ps, period2_ps;
  int    extra_latency, preset, preset_band, preset_tap, preset_fine, preset_k, max_updates, period_step_at;
  int    latency_edges, band_blank_edges, noise_seed;
  real   noise_rms_ps;
  string coarse_file, fine_file, tables_file;
  string tap_step_text, step_rest, preset_k_text;
  int    step_band, step_tap;
  real   step_ps;

  // TABLE FILES
  real table_values [0:63];

  task automatic read_table(input string file_name, input int entries);
    int  handle, count, status;
    real value;
    handle = $fopen(file_name, "r");
    if (handle == 0)
      $fatal(1, "cannot open table %s", file_name);
    count = 0;
    while (count < entries) begin
      status = $fscanf(handle, "%f\n", value);
      if (status != 1)
        $fatal(1, "table %s holds %0d of %0d delays", file_name, count, entries);
      table_values[count] = value;
      count++;
    end
    $fclose(handle);
  endtask

  int i;

  initial begin
    // PLUSARGS
    if (!$value$plusargs("period_ps=%f", period_ps))       period_ps = 250.0;
    if (!$value$plusargs("t_fixed_ps=%f", t_fixed_ps))     t_fixed_ps = 100.0;
    if (!$value$plusargs("t_coarse_ps=%f", t_coarse_ps))   t_coarse_ps = 12.0;
    if (!$value$plusargs("t_fine_ps=%f", t_fine_ps))       t_fine_ps = 0.8;
    if (!$value$plusargs("pd_offset_ps=%f", pd_offset_ps)) pd_offset_ps = 0.0;
    if (!$value$plusargs("extra_latency=%d", extra_latency)) extra_latency = 0;
    if (!$value$plusargs("preset=%d", preset))             preset = 0;
    if (!$value$plusargs("preset_band=%d", preset_band))   preset_band = 0;
    if (!$value$plusargs("preset_tap=%d", preset_tap))     preset_tap = 0;
    if (!$value$plusargs("preset_fine=%d", preset_fine))   preset_fine = 32;
    preset_k = -1;
    if ($value$plusargs("preset_k=%s", preset_k_text))
      if ($sscanf(preset_k_text, "%d%s", preset_k, step_rest) != 1 || preset_k < 0 || preset_k > 63)
        $fatal(1, "preset_k must be a whole number from 0 to 63");
    if (!$value$plusargs("max_updates=%d", max_updates))   max_updates = 600;
    if (!$value$plusargs("period_step_at=%d", period_step_at)) period_step_at = -1;
    if (!$value$plusargs("period2_ps=%f", period2_ps))     period2_ps = period_ps;
    if (!$value$plusargs("band_blank_edges=%d", band_blank_edges)) band_blank_edges = 0;
    if (!$value$plusargs("noise_rms_ps=%f", noise_rms_ps)) noise_rms_ps = 0.0;
    if (!$value$plusargs("noise_seed=%d", noise_seed))     noise_seed = 1;

    if (period_ps <= 0.0 || period2_ps <= 0.0 || t_coarse_ps <= 0.0 || t_fine_ps <= 0.0)
      $fatal(1, "period, t_coarse and t_fine must be positive");
    if (extra_latency < 0 || extra_latency > 15)
      $fatal(1, "extra_latency must be 0 to 15");
    if (preset_band < 0 || preset_band > 3 || preset_tap < 0 || preset_tap > 15 || preset_fine < 0 || preset_fine > 63)
      $fatal(1, "preset codes out of range");
    if (band_blank_edges < 0 || band_blank_edges > 64)
      $fatal(1, "band_blank_edges must be 0 to 64");
    if (noise_rms_ps < 0.0)
      $fatal(1, "noise_rms_ps must not be negative");

    loop.period_ps      = period_ps;
    loop.period2_ps     = period2_ps;
    loop.period_step_at = period_step_at;
    loop.extra_latency  = extra_latency;
    loop.line.t_fixed   = t_fixed_ps;
    loop.line.t_coarse  = t_coarse_ps;
    loop.line.t_fine    = t_fine_ps;
    loop.sampler.offset_ps = pd_offset_ps;
    loop.sampler.noise_rms_ps = noise_rms_ps;
    loop.sampler.noise_seed   = noise_seed;
    loop.line.band_blank_edges = band_blank_edges;

    if ($value$plusargs("coarse_table=%s", coarse_file)) begin
      read_table(coarse_file, 46);
      for (i = 0; i < 46; i++)
        loop.line.coarse_table[i] = table_values[i];
      loop.line.use_coarse_table = 1'b1;
    end
    if ($value$plusargs("fine_table=%s", fine_file)) begin
      read_table(fine_file, 64);
      for (i = 0; i < 64; i++)
        loop.line.fine_table[i] = table_values[i];
      loop.line.use_fine_table = 1'b1;
    end
    if ($value$plusargs("line_tables=%s", tables_file)) begin
      if (loop.line.use_coarse_table || loop.line.use_fine_table)
        $fatal(1, "line_tables replaces coarse_table and fine_table, so give one or the other");
      loop.line.load_tables(tables_file);
    end
    if ($value$plusargs("tap_step=%s", tap_step_text)) begin
      if ($sscanf(tap_step_text, "%d,%d,%f%s", step_band, step_tap, step_ps, step_rest) != 3)
        $fatal(1, "tap_step must be BAND,TAP,PS");
      loop.line.move_tap_step(step_band, step_tap, step_ps, 1'b1);
    end

    // A latency given here overrides the latency record of the table file.
    if ($value$plusargs("latency_edges=%d", latency_edges)) begin
      if (latency_edges < 1 || latency_edges > 15)
        $fatal(1, "latency_edges must be 1 to 15");
      loop.line.latency_edges = latency_edges;
    end

    // RUN
    loop.reset_loop();
    if (preset != 0)
      loop.load_preset(2'(preset_band), 4'(preset_tap), 6'(preset_fine), preset_k);
    wait (loop.updates >= max_updates);
    #1;

    if (loop.assert_failures > 0)
      $fatal(1, "%0d assertions failed", loop.assert_failures);
    if (loop.lock_update < 0)
      $fatal(1, "lock never asserted in %0d updates", max_updates);
    $display("lock_time_us = %0.6f", loop.lock_time_ps / 1.0e6);
    $finish(0);
  end

  // UPDATE LOG
  always @(posedge loop.lclk)
    if (loop.rst_n) begin
      #1;
      $display("update %0d t_ns %0.3f band %0d tap %0d fine %0d late %0d lock %0d lol %0d cal_fail %0d err_ps %0.2f",
               loop.updates, $realtime / 1000.0, loop.band, loop.tap, loop.fine, loop.late_logic,
               loop.lock, loop.lol, loop.cal_fail, loop.err_ps);
    end

endmodule
