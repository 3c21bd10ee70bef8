`timescale 1ns / 1ps
module posring_trim (
    input  logic       clk,          // clk_ref (gated)
    input  logic       rst_n,
    input  logic [4:0] n,
    input  logic       request,      // trial naps at the next LOCK
    input  logic       cancel,       // a nap or a lost reference ends them, to run again
    input  logic       drop,         // a stop, a failure or a new N ends them and the request
    input  logic       start,        // the first trial nap begins
    input  logic       result,       // a trial's first injected decision
    input  logic       late,
    input  logic       write,
    input  logic [6:0] write_slip,
    output logic [6:0] slip,         // the restart word's slip in force
    output logic       pending,
    output logic       busy,
    output logic       last,         // the trial under way is the search's last
    output logic [3:0] trials
);

  // Eight words past the threshold put the first edge about 130 ps late, so a nap that moves the
  // ring 0.2% either way still lands it inside the pulse.
  localparam logic [6:0] MARGIN = 7'd8;

  logic [6:0] slip_q, try_q, kept, bit_mask;
  logic [7:0] placed;
  logic [2:0] bit_q;

  // the threshold's slip is about T/2 less the pulse in words, so six bits serve from N = 16 up; a
  // first trial far past it would slip a ring cycle and read early
  assign bit_mask = 7'd1 << bit_q;
  assign kept     = late ? (try_q & ~bit_mask) : try_q;
  assign placed   = {1'b0, kept} + {1'b0, MARGIN};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip_q  <= '0;
      try_q   <= '0;
      bit_q   <= '0;
      pending <= 1'b0;
      busy    <= 1'b0;
      trials  <= '0;
    end else begin
      if (request) pending <= 1'b1;
      if (write) slip_q <= write_slip;

      if (drop) begin
        pending <= 1'b0;
        busy    <= 1'b0;
      end else if (cancel) begin
        if (busy) pending <= 1'b1;
        busy <= 1'b0;
      end else if (start) begin
        pending <= 1'b0;
        busy    <= 1'b1;
        bit_q   <= (n < 5'd16) ? 3'd6 : 3'd5;
        try_q   <= (n < 5'd16) ? 7'd64 : 7'd32;
        trials  <= '0;
      end else if (busy && result) begin
        // a late first decision: the edge came after the threshold, so the slip was too long
        trials <= trials + 4'd1;
        if (bit_q == '0) begin
          busy   <= 1'b0;
          slip_q <= placed[7] ? 7'd127 : placed[6:0];
        end else begin
          try_q <= kept | (bit_mask >> 1);
          bit_q <= bit_q - 3'd1;
        end
      end
    end
  end

  assign slip = busy ? try_q : slip_q;
  assign last = busy && (bit_q == '0);

endmodule
