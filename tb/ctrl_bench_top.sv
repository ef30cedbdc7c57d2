// ---------------------------------------------------------------------------
// ctrl_bench_top.sv : logic under test, direct or through the d_cosim wrapper
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_bench_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div8,
  input  logic        ph_err,
  input  logic        vi_hi,
  input  logic        vi_lo,
  input  logic        relock,
  input  logic        use_cosim,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  coarse,
  output logic [5:0]  fine,
  output logic [2:0]  nsel,
  output logic        kick,
  output logic        track,
  output logic        loop_en,
  output logic        vi_preset,
  output logic        lock,
  output logic        cal_fail);

  logic [4:0]  direct_coarse;
  logic [5:0]  direct_fine;
  logic        direct_kick, direct_track, direct_loop_en, direct_vi_preset, direct_lock, direct_cal_fail;
  logic [16:0] dout;

  ardsample_ctrl direct (
    .clk, .rst_n(rst_n && !use_cosim), .div8, .ph_err, .vi_hi, .vi_lo,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .coarse(direct_coarse), .fine(direct_fine), .nsel,
    .kick(direct_kick), .track(direct_track), .loop_en(direct_loop_en),
    .vi_preset(direct_vi_preset), .lock(direct_lock), .cal_fail(direct_cal_fail));

  ardsample_ctrl_cosim #(.N(18)) wrapped (
    .din({relock, vi_lo, vi_hi, ph_err, div8, rst_n && use_cosim, clk}), .dout);

  always_comb
    if (use_cosim)
      {cal_fail, lock, vi_preset, loop_en, track, kick, fine, coarse} = dout;
    else
      {cal_fail, lock, vi_preset, loop_en, track, kick, fine, coarse} =
        {direct_cal_fail, direct_lock, direct_vi_preset, direct_loop_en, direct_track,
         direct_kick, direct_fine, direct_coarse};
endmodule
