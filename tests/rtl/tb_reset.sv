`timescale 1ns / 1ps
module tb_reset;
  import posring_pkg::*;

  logic rst_n = 1'b1;
  `include "ctrl_harness.svh"

  localparam int WIDTH = 32 + 2 + LINES + 7 + BAND_BITS + FINE_BITS;
  wire [WIDTH-1:0] outputs = {prdata, pready, pslverr, ctrl, inj_en, det_en, run, div_rstn, lock,
                              cal_fail, ref_lost, band, fine};

  always #20 clk_ref = ~clk_ref;
  always #6.667 clk_pre = ~clk_pre;

  logic [WIDTH-1:0] unknown = '0;
  int samples = 0;
  logic released = 1'b0;

  initial begin
    #1 rst_n = 1'b0;
    repeat (5) @(posedge clk_ref);
    #3 rst_n = 1'b1;
    released = 1'b1;
    repeat (300) @(posedge clk_ref);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

  // one sample 1 ns after every edge of clk_ref once reset has been released
  always @(clk_ref) begin
    if (released) begin
      #1;
      samples++;
      for (int i = 0; i < WIDTH; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    end
  end
endmodule
