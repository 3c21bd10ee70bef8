`timescale 1ns / 1ps
// posring_enc: the band/fine encoder (combinational).
//
// Band b (0..16) enables tri-states t = 0..b-1 in thermometer order; tri-state t sits in stage
// (t mod 4)+1 as its number t div 4, on line C(4*(t mod 4) + t div 4). A band above 16 is taken
// as 16 (the logic never holds one; this keeps the table index in range).
//
// The fine word F is converted greedily against the band's eight branch weights ENC_W[b][r],
// rank 7 first: rank r's line C(16+r) is high when the rest of F still holds its weight, which is
// then taken off the rest (the encoder table of Jong and Lee, section III). The weights come from
// posring_enc_table.svh, which scripts/gen_enc_table.py writes; benches/lib/posring_enc.py is the
// same encoder for benches and scripts, and tests/rtl/tb_enc.sv holds the two equal over every
// band and fine word.
//
// fine_max is the band's largest useful fine word, the sum of its weights (the generator keeps it
// within the 8-bit word; it saturates at 255 all the same). It depends on band alone.
module posring_enc (
    input  logic [4:0]  band,      // coarse band, 0..16
    input  logic [7:0]  fine,      // fine word
    output logic [23:0] ctrl,      // C0..C23 (docs/ports.md)
    output logic [7:0]  fine_max   // sum of the band's weights
);

`include "posring_enc_table.svh"

  localparam int RANKS = 8;

  // The table must be for this encoder's word.
  if (ENC_FINE_BITS != 8) begin : g_table_word
    $error("posring_enc: posring_enc_table.svh is for a %0d-bit fine word, not 8", ENC_FINE_BITS);
  end

  logic [4:0] b;
  assign b = (band > 5'd16) ? 5'd16 : band;

  // Thermometer enables and the greedy fine conversion.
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

  // The band's rail: the sum of its weights, saturated to the word.
  always_comb begin
    logic [10:0] sum;
    sum = '0;
    for (int r = 0; r < RANKS; r++) sum = sum + {3'b000, ENC_W[b][r]};
    fine_max = (sum > 11'd255) ? 8'd255 : 8'(sum);
  end

endmodule
