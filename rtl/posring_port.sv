`timescale 1ns / 1ps
// one ring line at its port: the clk_pre copy or the clk_ref copy
module posring_port (
    input  logic clk_pre,
    input  logic pre_rst_n,
    input  logic load,          // the clk_pre copy moves at this edge, from the first copy on
    input  logic next,          // its next value
    input  logic line_ref_n,    // clk_ref copy, inverted
    input  logic direct_n,      // 0 while the nap's walk runs
    input  logic ref_direct_n,  // 0 for a clk_ref line of 1 in the walk
    output logic line
);

  // The ports are timed from clk_pre's port, through its tree, so every clk_pre start reaches the
  // port through two gates. A register with no reset starts the path about 0.2 ns sooner at
  // ss_100C_1v60 than one with a reset, and one reset to 0 about 0.3 ns sooner than one set to 1.
  logic line_pre, pre_side;

  always_ff @(posedge clk_pre) begin
    if (load) line_pre <= next;
  end

  always_ff @(posedge clk_pre or negedge pre_rst_n) begin
    if (!pre_rst_n) pre_side <= 1'b0;
    else if (load)  pre_side <= 1'b1;
  end

  // The clk_pre copy's term is a wire that synthesis keeps, so that the port is one or-and-invert
  // behind pre_side and two gates behind line_pre, and not one slower and-or cell.
  (* keep *) logic pre_term_n;

  assign pre_term_n = !(line_pre && pre_side && direct_n);
  assign line       = !((pre_side || line_ref_n) && pre_term_n && ref_direct_n);

endmodule
