`timescale 1ns / 1ps
// posring_track: the drift-tracking loop.
//
// An accumulator acc holds the fine word with k fraction bits: fine = acc >> k, k = 4 + shift_k
// (4..7; shift_k above 3 is taken as 3, k = 7). Each reference period with step high, the
// detector's decision adds +1 (late = 1: the ring's edge came late, make it faster) or -1
// (early). The bandwidth is about 9.5 MHz / 2^k (architecture, "How it locks").
//
// acc saturates so that the fine word stays within 0..fine_max, the band's rail:
//   top = (fine_max << k) + 2^k - 1;  late at acc >= top leaves top;  early at acc = 0 leaves 0.
// A load sets acc = (fine_load << k) + 2^(k-1), the middle of the preset code's LSB, with
// fine_load taken as fine_max where it is above it. The fine word is also clamped to fine_max,
// so that a later band or k cannot lift it above the rail.
//
// fine_d is the fine word from the next rising edge on, fine_q the one in force; the top
// registers its control lines from fine_d so that they change once, just after the edge.
// `late` comes from the top's falling-edge capture; this block updates on the rising edge.
// Reset (asynchronous, active low) clears acc: fine word 0.
module posring_track (
    input  logic       clk,         // clk_ref (rising edge)
    input  logic       rst_n,       // asynchronous, active low
    input  logic       load,        // load acc from fine_load at this edge
    input  logic [7:0] fine_load,   // preset fine word
    input  logic       step,        // count this period's decision
    input  logic       late,        // this period's decision, 1 = late
    input  logic [2:0] shift_k,     // k = 4 + shift_k, at most 7
    input  logic [7:0] fine_max,    // rail of the band in force from this edge
    output logic [7:0] fine_d,      // fine word from the next edge
    output logic [7:0] fine_q,      // fine word in force
    output logic       rail         // fine_q at 0 or at fine_max
);

  localparam int KMAX = 7;
  localparam int AW = 8 + KMAX;     // acc width: 8 integer bits, up to 7 fraction bits

  logic [AW-1:0] acc_q, acc_d;
  logic [2:0]    k;                 // k - 4, 0..3
  logic [AW-1:0] one_lsb;           // 2^k
  logic [AW-1:0] top;               // largest acc whose fine word is fine_max
  logic [7:0]    load_fine;
  logic [AW-1:0] shifted;

  assign k       = (shift_k > 3'd3) ? 3'd3 : shift_k;
  assign one_lsb = AW'(1) << (4 + k);
  assign top     = ((AW'(fine_max) << (4 + k)) | (one_lsb - AW'(1)));
  assign load_fine = (fine_load > fine_max) ? fine_max : fine_load;

  always_comb begin
    acc_d = acc_q;
    if (load)
      acc_d = (AW'(load_fine) << (4 + k)) | (one_lsb >> 1);
    else if (step && late)
      acc_d = (acc_q >= top) ? top : acc_q + AW'(1);
    else if (step)
      acc_d = (acc_q == '0) ? '0 : acc_q - AW'(1);
  end

  assign shifted = acc_d >> (4 + k);
  assign fine_d  = (shifted > AW'(fine_max)) ? fine_max : shifted[7:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc_q  <= '0;
      fine_q <= '0;
    end else begin
      acc_q  <= acc_d;
      fine_q <= fine_d;
    end
  end

  assign rail = (fine_q == 8'd0) || (fine_q >= fine_max);

endmodule
