// micskew_logic with a behavioural line and divider inside ngspice d_cosim, for the settling run.
`timescale 1ps/1fs
module settle_cosim (
  input  logic rst_n,
  input  logic late,
  output logic fout,           // to out_buf through a bridge with the fine stage's edge
  output logic lclk_pin,
  output logic lock,
  output logic lol,
  output logic done            // a whole locked dither cycle is on record, so the deck can stop
);

  // SETTINGS
  int unsigned preset_band = 0;
  int unsigned preset_tap  = 0;
  int unsigned preset_fine = 32;
  int unsigned preset_k    = 0;
  bit          preset      = 0;
  bit          k_valid     = 0;
  bit          boot        = 0;     // the wrapper clocks the reset release and the writes itself
  int unsigned write_edge  = 0;     // falling lclk edge after reset that carries the PRESET write
  real         code_ps     = 30.0;  // logic output to the line's pins, mid-supply
  int          trace_file  = 0;
  int          register_file = 0;

  initial begin
    preset = $test$plusargs("preset");
    void'($value$plusargs("preset_band=%d", preset_band));
    void'($value$plusargs("preset_tap=%d", preset_tap));
    void'($value$plusargs("preset_fine=%d", preset_fine));
    k_valid = $value$plusargs("preset_k=%d", preset_k);
    void'($value$plusargs("write_edge=%d", write_edge));
    void'($value$plusargs("code_ps=%f", code_ps));
    boot = $test$plusargs("boot");
    if (k_valid && preset_k > 63)
      $fatal(1, "preset_k %0d does not fit bits 5:0", preset_k);
    if ($test$plusargs("trace")) begin
      trace_file    = $fopen("loop_trace.txt", "w");
      register_file = $fopen("loop_registers.txt", "w");
    end
  end

  // DIVIDER
  logic lclk;

  settle_div divider (
    .lclk     (lclk),
    .lclk_pin (lclk_pin)
  );

  // BOOT CLOCK
  // As in loop_cosim: with +boot five edges while lclk first stands low after reset release the
  // reset synchroniser and take the three writes, so the preset codes stand from update 0.
  localparam int BOOT_EDGES     = 5;
  localparam int BOOT_PERIOD_PS = 100;
  localparam int BOOT_GAP_PS    = 1000;

  logic boot_clk  = 1'b0;
  bit   booting   = 0;
  bit   boot_rose = 0;
  bit   booted    = 0;
  int   boot_end_ps = 0;
  logic clk;

  assign clk = lclk | boot_clk;

  initial
    if (boot) begin
      @(negedge rst_n);
      @(posedge rst_n);
      if (lclk !== 1'b0)
        @(negedge lclk);
      booting = 1;
      repeat (BOOT_EDGES) begin
        #(BOOT_PERIOD_PS / 2);
        if (lclk !== 1'b0)
          $fatal(1, "lclk is not low at %0t ps, inside the wrapper's boot edges", $time);
        boot_rose = 1;
        boot_clk  = 1'b1;
        #(BOOT_PERIOD_PS / 2);
        boot_clk = 1'b0;
      end
      booting     = 0;
      booted      = 1;
      boot_end_ps = $time;
    end

  always @(posedge lclk)
    if (booting)
      $fatal(1, "lclk rose at %0t ps, inside the wrapper's boot edges", $time);
    else if (booted && boot_end_ps != 0) begin
      if ($time - boot_end_ps < BOOT_GAP_PS)
        $fatal(1, "lclk rose at %0t ps, %0d ps after the last boot edge", $time, $time - boot_end_ps);
      boot_end_ps = 0;
    end

  // REGISTER PORT
  localparam logic [6:0] ADDR_CTRL     = 7'h00;
  localparam logic [6:0] ADDR_PRESET   = 7'h02;
  localparam logic [6:0] ADDR_PRESET_K = 7'h06;

  logic        reg_we;
  logic [6:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic [15:0] preset_word, preset_k_word;
  int unsigned cycle;

  assign preset_word   = 16'((preset_band << 10) | (preset_tap << 6) | preset_fine);
  assign preset_k_word = {9'd0, k_valid, 6'(preset_k)};

  // The same writes and read-back as loop_cosim: PRESET, PRESET_K and the preset load on
  // successive falling edges, then PRESET and PRESET_K read in the high halves that follow.
  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle     <= 0;
      reg_we    <= 1'b0;
      reg_addr  <= ADDR_CTRL;
      reg_wdata <= 16'h0000;
    end else if (boot && !boot_rose) begin
      cycle     <= 0;
    end else begin
      cycle     <= cycle + 1;
      reg_we    <= 1'b0;
      reg_addr  <= ADDR_CTRL;
      if (preset && cycle == write_edge) begin
        reg_we    <= 1'b1;
        reg_addr  <= ADDR_PRESET;
        reg_wdata <= preset_word;
      end else if (preset && cycle == write_edge + 1) begin
        reg_we    <= 1'b1;
        reg_addr  <= ADDR_PRESET_K;
        reg_wdata <= preset_k_word;
      end else if (preset && cycle == write_edge + 2) begin
        reg_we    <= 1'b1;
        reg_addr  <= ADDR_CTRL;
        reg_wdata <= 16'h0005;
      end else if (preset && cycle == write_edge + 3) begin
        reg_addr  <= ADDR_PRESET;
      end else if (preset && cycle == write_edge + 4) begin
        reg_addr  <= ADDR_PRESET_K;
      end
    end

  always @(posedge lclk)
    if (register_file != 0 && preset && rst_n && !reg_we) begin
      #1;
      if (reg_addr == ADDR_PRESET && cycle == write_edge + 4)
        $fdisplay(register_file, "preset wrote %04h read %04h", preset_word, reg_rdata);
      else if (reg_addr == ADDR_PRESET_K && cycle == write_edge + 5) begin
        $fdisplay(register_file, "preset_k wrote %04h read %04h", preset_k_word, reg_rdata);
        $fflush(register_file);
      end
    end

  // LOGIC
  // d_cosim sets every input to 0 before the first event, so the deck must pulse rst_n low.
  logic [1:0] band;
  logic [3:0] tap;
  logic [5:0] fine;
  logic       upd;

  micskew_logic logic_core (
    .lclk      (clk),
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

  // LINE
  // The codes reach the line's pins as the transistor deck's bridges deliver them.
  logic [1:0] band_pin = 2'd0;
  logic [3:0] tap_pin  = 4'd0;
  logic [5:0] fine_pin = 6'd0;
  logic       upd_pin  = 1'b0;

  always @(band or tap or fine or upd) begin
    band_pin <= #(code_ps) band;
    tap_pin  <= #(code_ps) tap;
    fine_pin <= #(code_ps) fine;
    upd_pin  <= #(code_ps) upd;
  end

  settle_line line (
    .band (band_pin),
    .tap  (tap_pin),
    .fine (fine_pin),
    .upd  (upd_pin),
    .fout (fout)
  );

  // UPDATE TRACE
  // One line a rising lclk edge: the decision the edge sampled and the codes it set.
  int unsigned update_index = 0;
  logic        late_seen;
  bit          reset_seen = 0;

  always @(negedge rst_n)
    reset_seen = 1;

  always @(posedge lclk)
    if (trace_file != 0 && reset_seen && rst_n) begin
      late_seen = late;
      #1;
      $fdisplay(trace_file, "update %0d t_ps %0d band %0d tap %0d fine %0d late %0d lock %0d lol %0d",
                update_index, $time, band, tap, fine, late_seen, lock, lol);
      $fflush(trace_file);
      update_index = update_index + 1;
    end

  // RUN END
  // The dither window ends three quarters of a cycle after its closing turn, before the update
  // that shows the turn, so the run stops at that update.
  run_end #(.EXTRA(0)) run_end_mark (
    .lclk       (lclk),
    .active     (reset_seen && rst_n),
    .short_form (1'b0),
    .tracking   (1'b0),
    .lock       (lock),
    .fine       (fine),
    .done       (done)
  );

endmodule
