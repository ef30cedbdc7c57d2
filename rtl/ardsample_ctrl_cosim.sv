// ---------------------------------------------------------------------------
// ardsample_ctrl_cosim.sv : control logic on two vectors for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ardsample_ctrl_cosim #(parameter int N = 18) (
  input  logic [6:0]  din,
  output logic [16:0] dout);

  logic        clk, rst_n, relock_meta, relock_sync, relock_last, configured, reg_we;
  logic [15:0] reg_wdata, reg_rdata;
  logic [4:0]  coarse;
  logic [5:0]  fine;
  logic [2:0]  nsel;
  logic        kick, track, loop_en, vi_preset, lock, cal_fail;

  localparam logic [4:0] N_CODE = 5'(N);

  assign clk   = din[0];
  assign rst_n = din[1];

  // CTRL write: enable and N once after reset, relock on a rising din[6]
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      relock_meta <= 1'b0;
      relock_sync <= 1'b0;
      relock_last <= 1'b0;
      configured  <= 1'b0;
      reg_we      <= 1'b0;
      reg_wdata   <= '0;
    end else begin
      relock_meta <= din[6];
      relock_sync <= relock_meta;
      relock_last <= relock_sync;
      configured  <= 1'b1;
      reg_we      <= !configured || (relock_sync && !relock_last);
      reg_wdata   <= {9'd0, configured, N_CODE, 1'b1};
    end

  ardsample_ctrl ctrl (
    .clk, .rst_n, .div8(din[2]), .ph_err(din[3]), .vi_hi(din[4]), .vi_lo(din[5]),
    .reg_we, .reg_addr(3'd0), .reg_wdata, .reg_rdata,
    .coarse, .fine, .nsel, .kick, .track, .loop_en, .vi_preset, .lock, .cal_fail);

  assign dout = {cal_fail, lock, vi_preset, loop_en, track, kick, fine, coarse};

  // nsel is fixed by N here, and the read port has no reader
  logic unused;
  assign unused = ^{nsel, reg_rdata};
endmodule
