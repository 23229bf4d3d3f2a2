// Delay line of the settling run, timed from the reference pin's known edges.
`timescale 1ps/1fs
module settle_line (
  input  logic [1:0] band,       // at the line's pins
  input  logic [3:0] tap,
  input  logic [5:0] fine,
  input  logic       upd,
  output logic       fout        // fine stage output, ahead of the cosim delay and the bridge
);

  // SETTINGS
  real   period_ps    = 250.0;
  real   first_ref_ps = 107.5;    // first rising crossing of the ref pin
  real   rx_ps        = 10.0;     // ref pin to rxo
  real   rise_lead_ps = 25.0;     // fout event to the bridge's rising mid-supply crossing
  real   fall_lead_ps = 25.0;
  real   tout_ps      = 40.0;     // tout to fout at fine 0
  int    blank_edges  = 3;        // rising edges lost to a band change
  string table_path   = "settle_line.txt";

  // RXO TO FOUT
  real coarse_delay [0:3][0:15];  // at fine 0
  real fine_delay   [0:63];       // over fine 0

  task automatic load_table(input string path);
    int    handle, fields, band_index, tap_index, code, count, line_number;
    real   value;
    string text, word, extra, span;
    bit    coarse_seen [0:3][0:15];
    bit    fine_seen   [0:63];
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cannot open the line table %s", path);
    foreach (coarse_seen[b, t]) coarse_seen[b][t] = 0;
    foreach (fine_seen[f]) fine_seen[f] = 0;
    span = "";
    line_number = 0;
    while ($fgets(text, handle) > 0) begin
      line_number++;
      if (text.len() == 0 || text[0] == "#" || text == "\n")
        continue;
      word = "";
      extra = "";
      if ($sscanf(text, "%s", word) != 1)
        continue;
      if (word == "span") begin
        fields = $sscanf(text, "span %s %s", span, extra);
        if (fields != 1 || span != "rxo_fout")
          $fatal(1, "%s:%0d: the table must span rxo to fout", path, line_number);
      end else if (word == "coarse") begin
        fields = $sscanf(text, "coarse %d %d %f %s", band_index, tap_index, value, extra);
        if (fields != 3 || band_index < 0 || band_index > 3 || tap_index < 0 || tap_index > 15
            || value <= 0.0 || coarse_seen[band_index][tap_index])
          $fatal(1, "%s:%0d: garbled or repeated record: %s", path, line_number, text);
        coarse_delay[band_index][tap_index] = value;
        coarse_seen[band_index][tap_index] = 1;
      end else if (word == "fine") begin
        fields = $sscanf(text, "fine %d %f %s", code, value, extra);
        if (fields != 2 || code < 0 || code > 63 || fine_seen[code])
          $fatal(1, "%s:%0d: garbled or repeated record: %s", path, line_number, text);
        fine_delay[code] = value;
        fine_seen[code] = 1;
      end else
        $fatal(1, "%s:%0d: unknown record: %s", path, line_number, text);
    end
    $fclose(handle);
    count = 0;
    foreach (coarse_seen[b, t]) count += coarse_seen[b][t];
    foreach (fine_seen[f]) count += fine_seen[f];
    if (count != 128 || span == "")
      $fatal(1, "%s: %0d of 128 delay records%s", path, count, span == "" ? ", no span record" : "");
  endtask

  // LATCHED CODES
  // Rising and falling edges take a new code from different launches, so each has its own copy.
  logic [1:0] rise_band, fall_band, next_band;
  logic [3:0] rise_tap,  fall_tap,  next_tap;
  logic [5:0] rise_fine, fall_fine, next_fine;
  int         rise_from = -1;       // first rising launch with the next code
  int         fall_from = -1;
  int         blank_from = -1;      // rising launches in [blank_from, rise_from) give no edge
  bit         band_moving = 0;

  // LINE_SYNC
  // upd is sampled at every falling tout edge and passes a second flop before the window. The
  // latches open in the tout high phase after the sample that follows the first one to see upd,
  // so the rising edges launched one and two cycles after that first sample keep the old code and
  // the next one is the first with the new code. The falling edge that follows the window is the
  // first falling edge with it.
  localparam int DEPTH = 64;
  real sample_time [0:DEPTH-1];
  int  samples_due = 0;
  int  samples_done = 0;
  bit  upd_seen = 0;

  always begin
    wait (samples_done < samples_due);
    if (sample_time[samples_done % DEPTH] > $realtime)
      #(sample_time[samples_done % DEPTH] - $realtime);
    if (upd && !upd_seen && !band_moving && rise_from < 0) begin
      next_band = band;
      next_tap  = tap;
      next_fine = fine;
      rise_from = samples_done + 3;
      fall_from = samples_done + 2;
    end
    upd_seen = upd;
    samples_done++;
  end

  // PROPAGATION
  // Edges are scheduled with intra-assignment delays, so every edge in flight keeps the delay it
  // was launched with.
  function automatic real ref_time(input int n, input bit falling);
    return first_ref_ps + n * period_ps + (falling ? period_ps / 2.0 : 0.0);
  endfunction

  task automatic wait_until(input real when);
    if (when > $realtime)
      #(when - $realtime);
  endtask

  int  launch;
  real delay;

  initial begin
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("first_ref_ps=%f", first_ref_ps));
    void'($value$plusargs("rx_ps=%f", rx_ps));
    void'($value$plusargs("rise_lead_ps=%f", rise_lead_ps));
    void'($value$plusargs("fall_lead_ps=%f", fall_lead_ps));
    void'($value$plusargs("tout_ps=%f", tout_ps));
    void'($value$plusargs("blank_edges=%d", blank_edges));
    // ngspice takes a word after '=' in sim_args for a parameter, so the deck gives no file name
    // and the table is read from the run folder.
    void'($value$plusargs("line_table=%s", table_path));
    load_table(table_path);
    fout = 1'b0;

    // The latches open once at power-up and take whatever the pins hold.
    wait_until(ref_time(0, 0));
    rise_band = band;
    rise_tap  = tap;
    rise_fine = fine;
    fall_band = band;
    fall_tap  = tap;
    fall_fine = fine;

    for (launch = 0; ; launch++) begin
      // RISING LAUNCH
      wait_until(ref_time(launch, 0));
      if (rise_from >= 0 && launch >= rise_from) begin
        rise_band = next_band;
        rise_tap  = next_tap;
        rise_fine = next_fine;
        rise_from   = -1;
        blank_from  = -1;
        band_moving = 0;
      end
      delay = rx_ps + coarse_delay[rise_band][rise_tap] + fine_delay[rise_fine] - rise_lead_ps;
      if (blank_from < 0 || launch < blank_from)
        fout <= #(delay) 1'b1;

      // FALLING LAUNCH
      wait_until(ref_time(launch, 1));
      if (fall_from >= 0 && launch >= fall_from) begin
        fall_band = next_band;
        fall_tap  = next_tap;
        fall_fine = next_fine;
        fall_from = -1;
      end
      delay = rx_ps + coarse_delay[fall_band][fall_tap] + fine_delay[fall_fine] - fall_lead_ps;
      fout <= #(delay) 1'b0;

      // A band change is taken from the pins without upd: the section is held for blank_edges
      // cycles and every latch then opens.
      if (!band_moving && rise_from < 0 && band !== rise_band) begin
        band_moving = 1;
        next_band  = band;
        next_tap   = tap;
        next_fine  = fine;
        blank_from = launch + 1;
        rise_from  = launch + 1 + blank_edges;
        fall_from  = launch + blank_edges;
      end

      // The falling edge reaches tout through rx and the coarse line.
      sample_time[samples_due % DEPTH] = ref_time(launch, 1) + rx_ps
                                         + coarse_delay[fall_band][fall_tap] - tout_ps;
      samples_due++;
    end
  end

endmodule
