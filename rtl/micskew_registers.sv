// Control, preset and lock registers of the loop logic, and the register read port.
`timescale 1ps/1ps
module micskew_registers (
  input  logic        lclk,
  input  logic        reset_n,
  input  logic        reg_we,
  input  logic [6:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // read back
  input  logic [2:0]  state,
  input  logic        ref_alive,
  input  logic        cal_fail,
  input  logic        lock,
  input  logic        lol,
  input  logic [1:0]  band,
  input  logic [3:0]  tap,
  input  logic [5:0]  fine,
  input  logic [7:0]  f1,
  input  logic        k_cal,
  input  logic [5:0]  k,

  // settings and strobes
  output logic        enable_q,
  output logic [11:0] preset_q,         // band, tap, fine
  output logic [5:0]  preset_k,
  output logic        preset_k_usable,
  output logic [7:0]  lock_count_q,
  output logic [7:0]  loss_count_q,
  output logic        restart_req,
  output logic        preset_req
);

  // ADDRESSES
  localparam logic [6:0] ADDR_CTRL     = 7'h00;
  localparam logic [6:0] ADDR_STATUS   = 7'h01;
  localparam logic [6:0] ADDR_PRESET   = 7'h02;
  localparam logic [6:0] ADDR_CODES    = 7'h03;
  localparam logic [6:0] ADDR_LOCK_CFG = 7'h04;
  localparam logic [6:0] ADDR_CAL      = 7'h05;
  localparam logic [6:0] ADDR_PRESET_K = 7'h06;

  localparam logic [5:0] FINE_START     = 6'd32;
  localparam logic [5:0] K_MIN          = 6'd8;
  localparam logic [5:0] K_MAX          = 6'd40;
  localparam logic [7:0] LOCK_COUNT_MIN = 8'd8;
  localparam logic [7:0] LOSS_COUNT_MIN = 8'd24;

  // WRITES
  logic       mon_enable_q, mon_mode_q;
  logic [6:0] preset_k_q;   // valid, k

  assign restart_req     = reg_we && reg_addr == ADDR_CTRL && reg_wdata[1];
  assign preset_req      = reg_we && reg_addr == ADDR_CTRL && reg_wdata[2];
  assign preset_k        = preset_k_q[5:0];
  assign preset_k_usable = preset_k_q[6] && preset_k >= K_MIN && preset_k <= K_MAX;

  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n) begin
      enable_q     <= 1'b1;
      mon_enable_q <= 1'b0;
      mon_mode_q   <= 1'b0;
      preset_q     <= {2'd0, 4'd0, FINE_START};
      preset_k_q   <= 7'd0;
      lock_count_q <= LOCK_COUNT_MIN;
      loss_count_q <= LOSS_COUNT_MIN;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          enable_q     <= reg_wdata[0];
          mon_enable_q <= reg_wdata[3];
          mon_mode_q   <= reg_wdata[4];
        end
        ADDR_PRESET:   preset_q <= reg_wdata[11:0];
        ADDR_PRESET_K: preset_k_q <= reg_wdata[6:0];
        // Counts below the floors let the loop restart on sampler noise or lock too early.
        ADDR_LOCK_CFG: begin
          lock_count_q <= reg_wdata[7:0] < LOCK_COUNT_MIN ? LOCK_COUNT_MIN : reg_wdata[7:0];
          loss_count_q <= reg_wdata[15:8] < LOSS_COUNT_MIN ? LOSS_COUNT_MIN : reg_wdata[15:8];
        end
        default: ;
      endcase
    end

  // READS
  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {11'd0, mon_mode_q, mon_enable_q, 2'b00, enable_q};
      ADDR_STATUS:   reg_rdata = {8'd0, 1'b0, state, ref_alive, cal_fail, lol, lock};
      ADDR_PRESET:   reg_rdata = {4'd0, preset_q};
      ADDR_CODES:    reg_rdata = {4'd0, band, tap, fine};
      ADDR_LOCK_CFG: reg_rdata = {loss_count_q, lock_count_q};
      ADDR_CAL:      reg_rdata = {f1, 1'b0, k_cal, k};
      ADDR_PRESET_K: reg_rdata = {9'd0, preset_k_q};
      default:       reg_rdata = 16'd0;
    endcase

endmodule
