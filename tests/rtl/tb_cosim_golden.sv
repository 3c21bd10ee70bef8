`timescale 1ns / 1ps
// the stimulus of tests/rtl/cosim_check.sp, for cosim_check.py to hold the library to
module tb_cosim_golden;
  localparam int EDGES = 150;

  logic clk_ref = 1'b0, clk_pre = 1'b0, rst_n = 1'b0, late = 1'b1;
  wire [42:0] dout;

  posring_cosim dut (
      .din({1'b0, 7'd0, 1'b0, clk_ref, clk_pre, rst_n, late, 1'b1, 5'd10, 9'd100, 3'd0}),
      .dout(dout));

  initial begin
    #10.1;
    forever begin
      clk_ref = 1'b1;
      #20 clk_ref = 1'b0;
      #20;
    end
  end

  initial begin
    #3.05;
    forever begin
      clk_pre = 1'b1;
      #6.667 clk_pre = 1'b0;
      #6.666;
    end
  end

  // late: 1 until edge 57 + 2 ns, 0 until edge 121 + 2 ns, then 24 toggles one an edge, then 0
  initial begin
    #115.1 rst_n = 1'b1;
  end
  initial begin
    #2292.05 late = 1'b0;
    #2560 late = 1'b1;
    for (int i = 1; i < 24; i++) begin
      #40 late = ~late;
    end
    #40 late = 1'b0;
  end

  initial begin
    for (int i = 1; i < EDGES; i++) begin
      #((i == 1) ? 45.0 : 40.0);
      $display("%0d %b", i - 1, dout);
    end
    $finish;
  end
endmodule
