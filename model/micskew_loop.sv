// Closed loop of the logic around the line, sampler and divider models.
`timescale 1ps/1fs
module micskew_loop;

  localparam logic [6:0] ADDR_CTRL   = 7'h00;
  localparam logic [6:0] ADDR_STATUS = 7'h01;
  localparam logic [6:0] ADDR_PRESET = 7'h02;
  localparam logic [6:0] ADDR_PRESET_K = 7'h06;
  localparam int HISTORY = 64;
  localparam real T_RX_PS = 10.0;  // receiver delay seen by the divider

  // LOOP SETTINGS
  real period_ps      = 250.0;
  real period2_ps     = 250.0;
  int  period_step_at = -1;    // update index of the period change, none when negative
  int  extra_latency  = 0;     // whole updates added between sampler and logic
  bit  ref_run        = 1'b1;
  real alive_timeout_ps = 20000.0;

  // NETS
  logic        ref_clk = 1'b0;
  logic        rx_out;
  logic        clk_out;
  logic        lclk;
  logic        late_pd;
  logic        late_logic;
  logic        rst_n = 1'b1;
  logic        ref_alive = 1'b1;
  logic        reg_we = 1'b0;
  logic [6:0]  reg_addr = ADDR_STATUS;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [1:0]  band;
  logic [3:0]  tap;
  logic [5:0]  fine;
  logic        upd, lock, lol;
  logic        cal_fail;

  // BLOCKS
  assign #(T_RX_PS) rx_out = ref_clk;

  micskew_line line (.in(ref_clk), .band(band), .tap(tap), .fine(fine), .upd(upd), .out(clk_out));
  micskew_sampler #(.HISTORY(HISTORY)) sampler (.ref_clk(ref_clk), .fb(clk_out), .late(late_pd));
  micskew_div16 divider (.clk(rx_out), .lclk(lclk));

  micskew_logic logic_core (
    .lclk(lclk), .rst_n(rst_n), .late(late_logic), .ref_alive(ref_alive),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .tap(tap), .fine(fine), .upd(upd), .lock(lock), .lol(lol)
  );

  assign cal_fail = reg_addr == ADDR_STATUS && reg_rdata[2];

  // ADDED LATENCY
  logic [15:0] late_pipe = 16'd0;

  always @(posedge lclk)
    late_pipe <= {late_pipe[14:0], late_pd};

  assign late_logic = extra_latency == 0 ? late_pd : late_pipe[extra_latency - 1];

  // REFERENCE
  real ref_rise  [0:HISTORY-1];
  real ref_cycle [0:HISTORY-1];
  int  ref_count = 0;
  real last_ref_edge = 0.0;

  always begin
    if (ref_run) begin
      ref_rise[ref_count % HISTORY]  = $realtime;
      ref_cycle[ref_count % HISTORY] = period_ps;
      ref_count++;
      last_ref_edge = $realtime;
      ref_clk = 1'b1;
      #(period_ps / 2.0);
      ref_clk = 1'b0;
      #(period_ps / 2.0);
    end else begin
      ref_clk = 1'b0;
      #(period_ps);
    end
  end

  // The detector leaks away about 20 ns after the last edge and recovers on the next one.
  always #(1000.0) begin
    if ($realtime - last_ref_edge > alive_timeout_ps)
      ref_alive = 1'b0;
    else if (ref_run)
      ref_alive = 1'b1;
  end

  // PHASE ERROR
  // Every edge leaving the line carries the index of the reference edge that made it,
  // and the error is taken against the next reference edge after that one.
  int  out_tag;
  int  source_tag = 0;
  real err_ps   = 0.0;
  real delay_ps = 0.0;

  always @(posedge ref_clk) begin
    source_tag = ref_count - 1;
    out_tag <= #(line.delay_of(line.band_line, line.tap_line, line.fine_line)) source_tag;
  end

  always @(posedge clk_out) begin
    #0;
    delay_ps = $realtime - ref_rise[out_tag % HISTORY];
    err_ps   = delay_ps - ref_cycle[out_tag % HISTORY];
  end

  // UPDATE COUNT
  int  updates      = 0;
  int  lock_update  = -1;
  real reset_end_ps = 0.0;
  real lock_time_ps = -1.0;

  always @(posedge lclk)
    if (rst_n) begin
      updates++;
      if (updates == period_step_at)
        period_ps = period2_ps;
    end

  always @(posedge lock)
    if (rst_n && lock_update < 0) begin
      lock_update  = updates;
      lock_time_ps = $realtime - reset_end_ps;
    end

  // ASSERTIONS
  int         assert_failures = 0;
  logic [1:0] band_then;
  logic [3:0] tap_then;
  logic [5:0] fine_then;
  logic [2:0] state_then = 3'd0;
  logic [2:0] state_now;

  task automatic assertion(input string message);
    assert_failures++;
    if (assert_failures <= 20)
      $display("assertion at %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  function automatic bit loop_running(input logic [2:0] state);
    return state >= 3'd3 && state != 3'd6;  // calibration, its check or tracking
  endfunction

  always @(band or tap or fine) begin
    if (rst_n && upd === 1'b1)
      assertion("code changed while upd was high");
    if ((^{band, tap, fine}) === 1'bx)
      assertion($sformatf("unknown code band %b tap %b fine %b", band, tap, fine));
  end

  // Restarts and presets may jump anywhere, so wraps are checked only between
  // two updates that both calibrate or track.
  always @(posedge lclk)
    if (rst_n) begin
      #1;
      state_now = reg_addr == ADDR_STATUS ? reg_rdata[6:4] : 3'd0;
      if (loop_running(state_now) && loop_running(state_then) && band == band_then) begin
        if (tap == tap_then && (fine > fine_then ? fine - fine_then : fine_then - fine) > 6'd32)
          assertion($sformatf("fine code wrapped from %0d to %0d", fine_then, fine));
        if ((tap > tap_then ? tap - tap_then : tap_then - tap) > 4'd1)
          assertion($sformatf("tap jumped from %0d to %0d", tap_then, tap));
      end
      if (lock === 1'b1 && cal_fail === 1'b1)
        assertion("lock asserted with cal_fail");
      band_then  = band;
      tap_then   = tap;
      fine_then  = fine;
      state_then = state_now;
    end

  // CONTROL
  task automatic write_reg(input logic [6:0] addr, input logic [15:0] data);
    @(negedge lclk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge lclk);
    reg_we    = 1'b0;
    reg_addr  = ADDR_STATUS;
  endtask

  // The writes go out on successive falling edges: PRESET, PRESET_K, then the CTRL preset load.
  // A k below 0 writes PRESET_K with the valid bit clear. The logic's reset is released on the
  // second rising edge after rst_n, so nothing is written before that edge.
  task automatic load_preset(input logic [1:0] preset_band, input logic [3:0] preset_tap, input logic [5:0] preset_fine,
                             input int preset_k = -1);
    while (updates < 2)
      @(posedge lclk);
    @(negedge lclk);
    reg_we    = 1'b1;
    reg_addr  = ADDR_PRESET;
    reg_wdata = {4'd0, preset_band, preset_tap, preset_fine};
    @(negedge lclk);
    reg_addr  = ADDR_PRESET_K;
    reg_wdata = preset_k < 0 ? 16'd0 : {9'd0, 1'b1, 6'(preset_k)};
    @(negedge lclk);
    reg_addr  = ADDR_CTRL;
    reg_wdata = 16'h0005;
    @(negedge lclk);
    reg_we    = 1'b0;
    reg_addr  = ADDR_STATUS;
  endtask

  task automatic reset_loop();
    rst_n = 1'b0;
    #(3.0 * period_ps);
    updates      = 0;
    lock_update  = -1;
    lock_time_ps = -1.0;
    rst_n        = 1'b1;
    reset_end_ps = $realtime;
  endtask

endmodule
