// Short runs of micskew_logic against a delay in fine codes, one for each RTL assertion.
`timescale 1ps/1ps
module assert_tb;

  localparam int K      = 15;    // fine codes in a tap
  localparam int FIXED  = 100;   // codes of delay at band 0 tap 0 fine 0
  localparam int PERIOD = 280;   // codes in a reference period, so lock lies at position 10 fine 30

  logic        lclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        late;
  logic        ref_alive = 1'b1;
  logic        reg_we = 1'b0;
  logic [6:0]  reg_addr = 7'h01;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [1:0]  band;
  logic [3:0]  tap;
  logic [5:0]  fine;
  logic        upd, lock, lol;

  micskew_logic dut (.*);

  always #(2000) lclk = ~lclk;

  // DECISION
  // The line delay is read as FIXED + K (10 band + tap) + fine. Below half a period the
  // sampler reads late, as on the line. The two synchroniser flops give the latency of three.
  typedef enum int {PLANT, ALL_EARLY, ALL_LATE} mode_t;
  mode_t mode = PLANT;
  int    delay, phase;

  always_comb begin
    delay = FIXED + K * (10 * band + tap) + fine;
    phase = delay % PERIOD;
    case (mode)
      ALL_EARLY: late = 1'b0;
      ALL_LATE:  late = 1'b1;
      default:   late = phase < PERIOD / 2;
    endcase
  end

  // RECORD
  int         updates = 0;
  int         code_changes = 0;
  bit         saw_limit = 0;      // tap 15 fine 63 while tracking
  bit         saw_handoff = 0;    // a tap move between two tracking updates
  bit         saw_cal_fail = 0;
  bit         saw_lock = 0;
  logic [3:0] tap_before;
  logic [2:0] state_before;

  always @(posedge lclk)
    if (rst_n) begin
      tap_before   = tap;
      state_before = dut.state_q;
      #1;
      updates++;
      if (dut.state_q == 3'd5 && tap == 4'd15 && fine == 6'd63)
        saw_limit = 1;
      if (state_before == 3'd5 && dut.state_q == 3'd5 && tap != tap_before)
        saw_handoff = 1;
      if (dut.cal_fail_q)
        saw_cal_fail = 1;
      if (lock)
        saw_lock = 1;
    end

  always @(band or tap or fine)
    code_changes++;

  // CONTROL
  task automatic run(input int count);
    repeat (count) @(posedge lclk);
  endtask

  // Writes go out a quarter period after a falling edge, away from every clock edge.
  task automatic write_reg(input logic [6:0] address, input logic [15:0] data);
    @(negedge lclk);
    #(1000);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge lclk);
    #(1000);
    reg_we    = 1'b0;
    reg_addr  = 7'h01;
  endtask

  task automatic load_preset(input int preset_band, input int preset_tap, input int preset_fine, input int k);
    write_reg(7'h02, 16'((preset_band << 10) | (preset_tap << 6) | preset_fine));
    write_reg(7'h06, 16'(64 | k));
    write_reg(7'h00, 16'h0005);
  endtask

  string scenario;

  // The first rising edge comes before rst_n falls, with every flop still unknown.
  initial begin
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "no +scenario given");
    #(3000);
    rst_n = 1'b0;
    #(12000);
    rst_n = 1'b1;
    run(3);

    // a code pushed past the end of band 3
    if (scenario == "wrap") begin
      mode = ALL_EARLY;
      load_preset(3, 15, 60, K);
      run(20);
    // hand-offs up from tap 10, or from tap 12 to the position where band 1 starts
    end else if (scenario == "jump" || scenario == "band") begin
      mode = ALL_EARLY;
      load_preset(0, scenario == "band" ? 12 : 10, 50, K);
      run(20);
    // cal_fail, then an enable cycle and a lock
    end else if (scenario == "cal_fail") begin
      mode = ALL_LATE;
      run(260);
      mode = PLANT;
      write_reg(7'h00, 16'h0000);
      run(4);
      write_reg(7'h00, 16'h0001);
      run(400);
    // a cold start that tracks and locks
    end else if (scenario == "upd") begin
      run(300);
    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end

    $display("scenario %s: updates %0d, code changes %0d, limit %0d, hand-off %0d, cal_fail %0d, lock %0d",
             scenario, updates, code_changes, saw_limit, saw_handoff, saw_cal_fail, saw_lock);
    $finish(0);
  end

endmodule
