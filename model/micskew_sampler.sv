// Phase detector sampler with its retime flop.
`timescale 1ps/1fs
module micskew_sampler #(
  parameter int HISTORY = 64
) (
  input  logic ref_clk,
  input  logic fb,
  output logic late
);

  real offset_ps    = 0.0;   // the loop settles with fb this far after the reference edge
  real noise_rms_ps = 0.0;   // Gaussian timing noise on each decision
  int  noise_seed   = 1;
  real noise_ps     = 0.0;
  real rise_time [0:HISTORY-1];
  real fall_time [0:HISTORY-1];
  int  rises = 0;
  int  falls = 0;
  logic sample = 1'b0;

  always @(posedge ref_clk) begin
    rise_time[rises % HISTORY] = $realtime;
    rises++;
  end

  always @(negedge ref_clk) begin
    fall_time[falls % HISTORY] = $realtime;
    falls++;
  end

  // Level of ref at a past instant, from its recorded edges
  function automatic logic level_at(input real when);
    real last_rise, last_fall;
    int  i;
    last_rise = -1.0e30;
    last_fall = -1.0e30;
    for (i = rises - 1; i >= 0 && i >= rises - HISTORY; i--)
      if (rise_time[i % HISTORY] <= when) begin
        last_rise = rise_time[i % HISTORY];
        break;
      end
    for (i = falls - 1; i >= 0 && i >= falls - HISTORY; i--)
      if (fall_time[i % HISTORY] <= when) begin
        last_fall = fall_time[i % HISTORY];
        break;
      end
    return last_rise > last_fall;
  endfunction

  // SAMPLE AND RETIME
  // The level is looked up a little after the fb edge so that a negative offset
  // never asks for a reference edge that has not happened yet.
  localparam real LOOKUP_PS = 50.0;
  logic fb_lookup = 1'b0;

  always @(fb)
    fb_lookup <= #(LOOKUP_PS) fb;

  // $dist_normal returns integers, so it is drawn in micro-rms units.
  always @(posedge fb_lookup) begin
    noise_ps = noise_rms_ps > 0.0 ? noise_rms_ps * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
    sample <= level_at($realtime - LOOKUP_PS - offset_ps - noise_ps);
  end

  always @(posedge fb)
    late <= sample;

  initial late = 1'b0;

endmodule
