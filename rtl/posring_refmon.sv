`timescale 1ns / 1ps
module posring_refmon (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_pre,
    input  logic       pre_rst_n,
    input  logic [3:0] ref_gray,      // Gray counts of both edges of clk_ref
    input  logic [4:0] n,
    input  logic       calibrating,
    input  logic [5:0] pace,          // ring cycles a reference period, at most, in calibration
    output logic       lost
);

  logic [3:0] gray_sync, gray_seen, gray_last;
  logic [4:0] quiet;
  logic [2:0] filled;
  logic [4:0] limit_ref, limit, track_limit, cal_limit;
  logic [4:0] limit_sync [2];

  // Three reference periods are 3N/8 clk_pre cycles; the synchroniser and the flag take three.
  // The Gray counts are not missed while fewer than four edges of one kind fall between two
  // clk_pre edges.
  assign track_limit = 5'((({3'b000, n} * 8'd3) + 8'd7) >> 3) - 5'd3;

  // In calibration the ring runs far from N*fref (a sixth of it at band 0), so the limit is taken
  // from its speed instead: more quiet cycles than two reference periods hold, so a stop of one
  // period raises nothing, and the flag comes within five periods from about 270 MHz up.
  assign cal_limit = 5'(pace >> 2) + 5'd1;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) limit_ref <= 5'h1f;
    else        limit_ref <= calibrating ? cal_limit : track_limit;
  end

  // N, the stage and the pace move on clk_ref, so the limit crosses through two stages and is
  // taken only when two samples in a row agree. It moves at most once a reference period and a
  // sample is mixed only within the bits' skew of a move, so an agreeing pair is a value it held.
  always_ff @(posedge clk_pre or negedge pre_rst_n) begin
    if (!pre_rst_n) begin
      limit_sync[0] <= 5'h1f;
      limit_sync[1] <= 5'h1f;
      limit         <= 5'h1f;
    end else begin
      limit_sync[0] <= limit_ref;
      limit_sync[1] <= limit_sync[0];
      if (limit_sync[0] == limit_sync[1]) limit <= limit_sync[1];
    end
  end

  // With the reference running, a ring below about 730 MHz never sees two clk_pre cycles in a row
  // without a change, so the flag also waits for QUIET_MIN. A limit read while it changes on
  // clk_ref then can't raise a false loss.
  localparam logic [4:0] QUIET_MIN = 5'd2;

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
      if (quiet >= limit && quiet >= QUIET_MIN) lost <= 1'b1;
    end
  end

endmodule
