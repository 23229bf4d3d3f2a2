// Reset, decision and reference-presence synchronisers on lclk.
`timescale 1ps/1ps
module micskew_sync (
  input  logic lclk,
  input  logic rst_n,
  input  logic late,
  input  logic ref_alive,
  output logic reset_n,     // rst_n released on the second rising edge
  output logic late_sync,
  output logic alive_sync
);

  // RESET SYNCHRONISER
  logic reset_meta;

  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // DECISION SYNCHRONISER
  logic late_meta;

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
  logic alive_rst_n, alive_meta;

  assign alive_rst_n = rst_n & ref_alive;

  always_ff @(posedge lclk or negedge alive_rst_n)
    if (!alive_rst_n) begin
      alive_meta <= 1'b0;
      alive_sync <= 1'b0;
    end else begin
      alive_meta <= 1'b1;
      alive_sync <= alive_meta;
    end

endmodule
