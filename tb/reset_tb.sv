// ---------------------------------------------------------------------------
// reset_tb.sv : every output of ardsample_ctrl known after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUTS = 10;

  logic        clk = 1'b0, div8 = 1'b0, rst_n = 1'b0;
  logic        ph_err = 1'b0, vi_hi = 1'b0, vi_lo = 1'b0, reg_we = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [5:0]  fine;
  logic [2:0]  nsel;
  logic        kick, track, loop_en, vi_preset, lock, cal_fail;
  logic        unknown [OUTPUTS];
  int          count;

  ardsample_ctrl dut (.*);

  // 250 MHz reference, div8 of a 4.5 GHz ring
  always #2.0    clk  = ~clk;
  always #0.8889 div8 = ~div8;

  function automatic string name(input int i);
    case (i)
      0:       return "coarse";
      1:       return "fine";
      2:       return "nsel";
      3:       return "kick";
      4:       return "track";
      5:       return "loop_en";
      6:       return "vi_preset";
      7:       return "lock";
      8:       return "cal_fail";
      default: return "reg_rdata";
    endcase
  endfunction

  task automatic sample();
    logic [15:0] value [OUTPUTS];
    value[0]  = 16'(coarse);
    value[1]  = 16'(fine);
    value[2]  = 16'(nsel);
    value[3]  = 16'(kick);
    value[4]  = 16'(track);
    value[5]  = 16'(loop_en);
    value[6]  = 16'(vi_preset);
    value[7]  = 16'(lock);
    value[8]  = 16'(cal_fail);
    value[9]  = 16'd0;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.01;
      if ($isunknown(reg_rdata)) value[9] = 16'hxxxx;
    end
    reg_addr = 3'd0;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(value[i])) unknown[i] = 1'b1;
  endtask

  initial begin
    for (int i = 0; i < OUTPUTS; i++) unknown[i] = 1'b0;

    // reset held
    #40;
    sample();

    // released, then running with the logic enabled
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    sample();
    reg_we    = 1'b1;
    reg_wdata = {9'd0, 1'b0, 5'd18, 1'b1};
    @(negedge clk) reg_we = 1'b0;
    repeat (200) @(negedge clk);
    sample();

    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown: %s", name(i));
      end
    $display("unknown_outputs = %0d", count);
    $finish;
  end
endmodule
