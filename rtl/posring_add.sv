`timescale 1ns / 1ps
// a + b + CARRY, for a carry-select adder whose parts are kept apart in synthesis
module posring_add #(
    parameter int WIDTH = 4,
    parameter bit CARRY = 1'b0
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    output logic [WIDTH:0]   sum
);

  assign sum = {1'b0, a} + {1'b0, b} + (WIDTH + 1)'(CARRY);

endmodule
