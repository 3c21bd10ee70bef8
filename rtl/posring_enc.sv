`timescale 1ns / 1ps
// the table comes from scripts/gen_enc_table.py; benches/lib/posring_enc.py is the same encoder
// for benches and scripts, and rtl/posring_rail.sv holds each band's rail
module posring_enc
  import posring_pkg::*;
#(
    parameter bit NEXT = 1'b0   // encode fine + 1, for a fine word below its band's rail
) (
    input  logic [BAND_BITS-1:0] band,      // above BAND_TOP taken as BAND_TOP
    input  logic [FINE_BITS-1:0] fine,
    output logic [LINES-1:0]     ctrl       // C0..C23
);

`include "posring_enc_table.svh"

  // the table must be for this encoder's word and line map
  if (ENC_FINE_BITS != FINE_BITS || ENC_BANDS != BANDS || ENC_RANKS != RANKS) begin : g_table_shape
    $fatal(1, "posring_enc: posring_enc_table.svh is %0d bands of %0d ranks for %0d bits, not %0d of %0d for %0d",
           ENC_BANDS, ENC_RANKS, ENC_FINE_BITS, BANDS, RANKS, FINE_BITS);
  end

  localparam int INDEX_BITS = $clog2(BANDS);

  logic [INDEX_BITS-1:0] b;
  assign b = (band > BAND_MAX) ? INDEX_BITS'(BAND_TOP) : band[INDEX_BITS-1:0];

  // Thermometer enables, then the fine word greedily against the band's weights, top rank first.
  // With NEXT the rest is kept one below the word's and each rank is taken one below its weight,
  // so that no incrementer stands ahead of the ranks. The rest can then reach -1.
  always_comb begin
    logic signed [FINE_BITS+1:0] rest;
    ctrl = '0;
    for (int t = 0; t < TRISTATES; t++) begin
      if (t < int'(b)) ctrl[tristate_line(t)] = 1'b1;
    end
    rest = $signed({2'b00, fine});
    for (int r = RANKS - 1; r >= 0; r--) begin
      if (rest >= $signed({2'b00, ENC_W[b][r]}) - $signed({{(FINE_BITS+1){1'b0}}, NEXT})) begin
        ctrl[rank_line(r)] = 1'b1;
        rest = rest - $signed({2'b00, ENC_W[b][r]});
      end
    end
  end

endmodule
