// Delay line from the reference pin to the converter input, with code latches.
`timescale 1ps/1fs
module micskew_line (
  input  logic       in,
  input  logic [1:0] band,
  input  logic [3:0] tap,
  input  logic [5:0] fine,
  input  logic       upd,
  output logic       out
);

  real t_fixed  = 100.0;
  real t_coarse = 12.0;
  real t_fine   = 0.8;
  real scale    = 1.0;     // common factor on the whole delay, for drift ramps
  real coarse_table [0:45];
  real fine_table   [0:63];
  bit  use_coarse_table = 0;
  bit  use_fine_table   = 0;

  // MEASURED TABLES
  real coarse_delay [0:3][0:15];  // ref pin to clk_out at fine 0, ps
  real fine_delay   [0:63];       // over fine 0, ps
  bit  use_tables = 0;
  int  latency_edges    = 3;      // line edges from the one that first sees upd to the one that takes the code
  int  band_blank_edges = 0;      // input cycles with the output held low after a band change
  int  table_latency    = -1;     // latency record of the loaded file, reference cycles

  logic [1:0]  band_line = 2'd0;
  logic [3:0]  tap_line  = 4'd0;
  logic [5:0]  fine_line = 6'd32;
  logic [15:0] upd_sync  = 16'd0;
  int          blank_left = 0;
  bit          blanked    = 0;
  real         delay_ps;

  function automatic real delay_of(input logic [1:0] b, input logic [3:0] t, input logic [5:0] f);
    int  position;
    real coarse, fine_part;
    if (use_tables)
      return scale * (coarse_delay[b][t] + fine_delay[f]);
    position  = 10 * b + t;
    coarse    = use_coarse_table ? coarse_table[position] : position * t_coarse;
    fine_part = use_fine_table ? fine_table[f] : f * t_fine;
    return scale * (t_fixed + coarse + fine_part);
  endfunction

  // TAP STEP ERROR
  // Moves the step from tap - 1 to tap of one band by ps in the loaded tables. The taps on the
  // far side from the held one move, so a lock point on the held side keeps its delay.
  task automatic move_tap_step(input int band_index, input int tap_index, input real ps, input bit hold_below);
    int t;
    if (!use_tables || band_index < 0 || band_index > 3 || tap_index < 1 || tap_index > 15)
      $fatal(1, "tap step error at band %0d tap %0d needs loaded tables", band_index, tap_index);
    for (t = 0; t < 16; t++)
      if (hold_below && t >= tap_index)
        coarse_delay[band_index][t] += ps;
      else if (!hold_below && t < tap_index)
        coarse_delay[band_index][t] -= ps;
  endtask

  // TABLE FILE
  // A latency record counts reference cycles from upd to the first clk_out edge with the new
  // code. That edge leaves one period after the edge that took the code, at lock, and the edge
  // that first sees upd comes up to a cycle after upd, so two cycles are taken off.
  task automatic whole_int(input string word, output bit good, output int number);
    string rest;
    good = $sscanf(word, "%d%s", number, rest) == 1;
  endtask

  task automatic whole_real(input string word, output bit good, output real number);
    string rest;
    good = $sscanf(word, "%f%s", number, rest) == 1;
  endtask

  task automatic load_tables(input string path);
    int    handle, line_number, fields, band_index, tap_index, code, count, cut;
    real   value;
    string text, word0, word1, word2, word3, word4;
    bit    coarse_seen [0:3][0:15];
    bit    fine_seen   [0:63];
    bit    corner_seen, good, good_first, good_second, good_value;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cannot open line tables %s", path);
    foreach (coarse_seen[b, t]) coarse_seen[b][t] = 0;
    foreach (fine_seen[f]) fine_seen[f] = 0;
    corner_seen   = 0;
    table_latency = -1;
    line_number   = 0;
    while ($fgets(text, handle) > 0) begin
      line_number++;
      for (cut = 0; cut < text.len(); cut++)
        if (text[cut] == "#")
          break;
      if (cut == 0)
        text = "";
      else
        text = text.substr(0, cut - 1);
      word0 = "";
      fields = $sscanf(text, "%s %s %s %s %s", word0, word1, word2, word3, word4);
      if (fields <= 0)
        continue;
      good = 0;
      if (word0 == "corner") begin
        good = fields == 2 && !corner_seen;
        corner_seen = 1;
      end else if (word0 == "coarse") begin
        whole_int(word1, good_first, band_index);
        whole_int(word2, good_second, tap_index);
        whole_real(word3, good_value, value);
        good = fields == 4 && good_first && good_second && good_value;
        if (good)
          good = band_index >= 0 && band_index <= 3 && tap_index >= 0 && tap_index <= 15 && value > 0.0;
        if (good)
          good = !coarse_seen[band_index][tap_index];
        if (good) begin
          coarse_delay[band_index][tap_index] = value;
          coarse_seen[band_index][tap_index]  = 1;
        end
      end else if (word0 == "fine") begin
        whole_int(word1, good_first, code);
        whole_real(word2, good_value, value);
        good = fields == 3 && good_first && good_value;
        if (good)
          good = code >= 0 && code <= 63;
        if (good)
          good = !fine_seen[code];
        if (good) begin
          fine_delay[code] = value;
          fine_seen[code]  = 1;
        end
      end else if (word0 == "latency") begin
        whole_int(word1, good_first, code);
        good = fields == 2 && good_first && table_latency < 0;
        if (good)
          good = code >= 3 && code <= 17;
        if (good)
          table_latency = code;
      end
      if (!good)
        $fatal(1, "%s:%0d: garbled or repeated record: %s", path, line_number, text);
    end
    $fclose(handle);
    count = 0;
    foreach (coarse_seen[b, t]) count += coarse_seen[b][t];
    foreach (fine_seen[f]) count += fine_seen[f];
    if (!corner_seen || count != 128)
      $fatal(1, "%s: %0d of 128 delay records%s", path, count, corner_seen ? "" : ", no corner record");
    if (table_latency >= 0)
      latency_edges = table_latency - 2;
    use_tables = 1;
  endtask

  // CODE LATCHES
  // upd is synchronised to the line's own clock and the new code is taken once a pulse.
  always @(posedge in) begin
    upd_sync <= {upd_sync[14:0], upd};
    blanked  = blank_left > 0;
    if (blanked)
      blank_left--;
    if (upd_sync[latency_edges - 1] && !upd_sync[latency_edges]) begin
      if (band != band_line)
        blank_left = band_blank_edges;
      band_line <= band;
      tap_line  <= tap;
      fine_line <= fine;
    end
  end

  // PROPAGATION
  // Intra-assignment delays keep every edge in flight, since the delay exceeds a period.
  // A band change holds the tapped section's input low, so the blanked cycles launch no edge.
  always @(in) begin
    #0;
    delay_ps = delay_of(band_line, tap_line, fine_line);
    out <= #(delay_ps) (in && !blanked);
  end

  initial out = 1'b0;

endmodule
