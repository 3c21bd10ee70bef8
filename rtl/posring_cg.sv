`timescale 1ns / 1ps
// The enable is latched while clk is low, so gclk only ever passes whole high phases. This latch is
// the only one in the logic; the synthesis check allows it in this module alone.
module posring_cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);

  logic en_latched;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;

endmodule
