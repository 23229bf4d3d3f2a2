// micskew_logic inside ngspice d_cosim, with a register preset after reset.
`timescale 1ps/1ps
module loop_cosim (
  input  logic       lclk,
  input  logic       rst_n,
  input  logic       late,
  output logic [1:0] band,
  output logic [3:0] tap,
  output logic [5:0] fine,
  output logic       upd,
  output logic       lock,
  output logic       lol,
  output logic       done       // a whole locked dither cycle is on record, so the deck can stop
);

  // SETTINGS
  int unsigned preset_band = 0;
  int unsigned preset_tap  = 0;
  int unsigned preset_fine = 32;
  bit          preset      = 0;
  int          trace_file  = 0;

  initial begin
    preset = $test$plusargs("preset");
    void'($value$plusargs("preset_band=%d", preset_band));
    void'($value$plusargs("preset_tap=%d", preset_tap));
    void'($value$plusargs("preset_fine=%d", preset_fine));
    if ($test$plusargs("trace"))
      trace_file = $fopen("loop_trace.txt", "w");
  end

  // REGISTER PORT
  logic        reg_we;
  logic [6:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  int unsigned cycle;

  // Writes are driven on the falling edge, half an lclk cycle ahead of the edge that takes them.
  // The logic restarts itself until two edges after reset have passed, and a preset load
  // taken earlier is lost, so the writes wait for falling edges 1 and 2.
  always @(negedge lclk or negedge rst_n)
    if (!rst_n) begin
      cycle     <= 0;
      reg_we    <= 1'b0;
      reg_addr  <= 7'h00;
      reg_wdata <= 16'h0000;
    end else begin
      cycle     <= cycle + 1;
      reg_we    <= 1'b0;
      if (preset && cycle == 1) begin
        reg_we    <= 1'b1;
        reg_addr  <= 7'h02;
        reg_wdata <= 16'((preset_band << 10) | (preset_tap << 6) | preset_fine);
      end else if (preset && cycle == 2) begin
        reg_we    <= 1'b1;
        reg_addr  <= 7'h00;
        reg_wdata <= 16'h0005;
      end
    end

  // LOGIC
  // d_cosim sets every input to 0 before the first event, so a deck that holds rst_n low from
  // time zero gives no falling edge and the logic is never reset. The deck must pulse rst_n low.
  micskew_logic logic_core (
    .lclk      (lclk),
    .rst_n     (rst_n),
    .late      (late),
    .ref_alive (1'b1),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .tap       (tap),
    .fine      (fine),
    .upd       (upd),
    .lock      (lock),
    .lol       (lol)
  );

  // UPDATE TRACE
  // One line a rising lclk edge: the decision the edge sampled and the codes it set.
  int unsigned update_index = 0;
  logic        late_seen;

  // Edges while the supply ramps come before the reset pulse and are not updates.
  bit reset_seen = 0;

  always @(negedge rst_n)
    reset_seen = 1;

  always @(posedge lclk)
    if (trace_file != 0 && reset_seen && rst_n) begin
      late_seen = late;
      #1;
      $fdisplay(trace_file, "update %0d t_ps %0t band %0d tap %0d fine %0d late %0d lock %0d lol %0d",
                update_index, $time, band, tap, fine, late_seen, lock, lol);
      $fflush(trace_file);
      update_index = update_index + 1;
    end

  // RUN END
  run_end #(.EXTRA(2)) run_end_mark (
    .lclk   (lclk),
    .active (reset_seen && rst_n),
    .lock   (lock),
    .fine   (fine),
    .done   (done)
  );

endmodule
