`timescale 1ns / 1ps
module posring_refmon (
    input  logic       clk_pre,
    input  logic       pre_rst_n,
    input  logic [3:0] ref_gray,      // Gray counts of both edges of clk_ref
    input  logic [4:0] n,
    output logic       lost
);

  logic [3:0] gray_sync, gray_seen, gray_last;
  logic [4:0] quiet;
  logic [2:0] filled;
  logic [4:0] limit;

  // Three reference periods are 3N/8 clk_pre cycles; the synchroniser and the flag take three.
  // A ring slower than N*fref is seen later, never sooner. The Gray counts are not missed while
  // fewer than four edges of one kind fall between two clk_pre edges.
  assign limit = 5'((({3'b000, n} * 8'd3) + 8'd7) >> 3) - 5'd3;

  always_ff @(posedge clk_pre or negedge pre_rst_n) begin
    if (!pre_rst_n) begin
      gray_sync <= '0;
      gray_seen <= '0;
      gray_last <= '0;
      quiet     <= '0;
      filled    <= '0;
      lost      <= 1'b0;
    end else begin
      filled    <= {filled[1:0], 1'b1};
      gray_sync <= ref_gray;
      gray_seen <= gray_sync;
      gray_last <= gray_seen;
      if (gray_seen != gray_last || !filled[2])
        quiet <= '0;
      else if (quiet != 5'h1f)
        quiet <= quiet + 5'd1;
      // held until the divider is reset by the restart
      if (quiet >= limit) lost <= 1'b1;
    end
  end

endmodule
