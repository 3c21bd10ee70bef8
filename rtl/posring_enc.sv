`timescale 1ns / 1ps
// the table comes from scripts/gen_enc_table.py; benches/lib/posring_enc.py is the same encoder
// for benches and scripts
module posring_enc (
    input  logic [4:0]  band,      // 0..16, above 16 taken as 16
    input  logic [7:0]  fine,
    output logic [23:0] ctrl,      // C0..C23
    output logic [7:0]  fine_max   // sum of the band's weights, saturated
);

`include "posring_enc_table.svh"

  localparam int RANKS = 8;

  // the table must be for this encoder's word
  if (ENC_FINE_BITS != 8) begin : g_table_word
    $error("posring_enc: posring_enc_table.svh is for a %0d-bit fine word, not 8", ENC_FINE_BITS);
  end

  logic [4:0] b;
  assign b = (band > 5'd16) ? 5'd16 : band;

  // thermometer enables, then the fine word greedily against the band's weights, rank 7 first
  always_comb begin
    logic [7:0] rest;
    ctrl = '0;
    for (int t = 0; t < 16; t++) begin
      if (t < int'(b)) ctrl[4 * (t % 4) + t / 4] = 1'b1;
    end
    rest = fine;
    for (int r = RANKS - 1; r >= 0; r--) begin
      if (rest >= ENC_W[b][r]) begin
        ctrl[16 + r] = 1'b1;
        rest = rest - ENC_W[b][r];
      end
    end
  end

  // rail of the band
  always_comb begin
    logic [10:0] sum;
    sum = '0;
    for (int r = 0; r < RANKS; r++) sum = sum + {3'b000, ENC_W[b][r]};
    fine_max = (sum > 11'd255) ? 8'd255 : 8'(sum);
  end

endmodule
