`timescale 1ns / 1ps
module posring_pick
  import posring_pkg::*;
(
    input  logic                        late,
    input  logic [1:0][LINES-1:0]       next_lo,    // after an early (0) and a late (1) decision
    input  logic [1:0][LINES-1:0]       next_hi,
    input  logic [1:0][FRAC_BITS-1:0]   next_frac,
    output logic [LINES-1:0]            word_lo,
    output logic [LINES-1:0]            word_hi,
    output logic [FRAC_BITS-1:0]        frac
);

  assign word_lo = late ? next_lo[1] : next_lo[0];
  assign word_hi = late ? next_hi[1] : next_hi[0];
  assign frac    = late ? next_frac[1] : next_frac[0];

endmodule
