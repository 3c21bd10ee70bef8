`timescale 1ns / 1ps
module posring_lines
  import posring_pkg::*;
(
    input  logic                 clk,         // clk_ref (gated)
    input  logic                 rst_n,
    input  logic [LINES-1:0]     word_lo,     // lines of w, from the next codes
    input  logic [LINES-1:0]     word_hi,     // lines of w + 1
    input  logic [FRAC_BITS-1:0] frac,        // fraction of the next accumulator
    input  logic                 restart,     // word_lo is the restart word: reference side only
    input  logic                 direct,      // lines from the reference side, no handshake
    input  logic                 clk_pre,
    input  logic                 pre_rst_n,
    input  logic                 freeze,      // reference lost (clk_pre domain)
    output logic [LINES-1:0]     ctrl
);

  // reference side: two banks written in turn, the toggle names the one just written
  logic [LINES-1:0]     bank_lo [2];
  logic [LINES-1:0]     bank_hi [2];
  logic [FRAC_BITS-1:0] bank_frac [2];
  logic                 toggle;
  logic [LINES-1:0]     ctrl_ref;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bank_lo[0]   <= '0;
      bank_lo[1]   <= '0;
      bank_hi[0]   <= '0;
      bank_hi[1]   <= '0;
      bank_frac[0] <= '0;
      bank_frac[1] <= '0;
      toggle       <= 1'b0;
      ctrl_ref     <= '0;
    end else begin
      // The restart word must end at the first injection. The prescaler side is still in reset
      // then, so it must never copy that word: the banks skip it.
      if (!restart) begin
        bank_lo[~toggle]   <= word_lo;
        bank_hi[~toggle]   <= word_hi;
        bank_frac[~toggle] <= frac;
        toggle             <= ~toggle;
      end
      ctrl_ref           <= word_lo;
    end
  end

  // prescaler side: shadow copy, first-order sigma-delta on the fraction
  logic [1:0]           toggle_sync;
  logic                 toggle_last, take;
  logic [LINES-1:0]     shadow_lo, shadow_hi;
  logic [FRAC_BITS-1:0] shadow_frac, next_frac, residue;
  logic [FRAC_BITS:0]   sum;
  logic                 copied, use_pre;
  logic [LINES-1:0]     ctrl_pre;

  // The sum of the residue and the fraction is kept one clk_pre cycle ahead, from the fraction in
  // force at the next edge, so that its carry selects the lines straight from a register. Until
  // the first copy the fraction is 0, so the sum is too.
  assign take      = toggle_sync[1] != toggle_last;
  assign next_frac = take ? bank_frac[toggle_sync[1]] : shadow_frac;
  assign residue   = sum[FRAC_BITS-1:0];

  // The sum runs on while the reference is lost: the lines hold, and the restart that ends the loss
  // resets this side, so the sum needs no enable in its path.
  always_ff @(posedge clk_pre or negedge pre_rst_n) begin
    if (!pre_rst_n) sum <= '0;
    else            sum <= {1'b0, residue} + {1'b0, next_frac};
  end

  // bank[toggle_sync] was written two reference edges before it is written again, and the copy
  // comes two to three clk_pre cycles after the toggle, inside that time above 37.5 MHz (N = 12)
  always_ff @(posedge clk_pre or negedge pre_rst_n) begin
    if (!pre_rst_n) begin
      toggle_sync <= '0;
      toggle_last <= 1'b0;
      shadow_lo   <= '0;
      shadow_hi   <= '0;
      shadow_frac <= '0;
      copied      <= 1'b0;
      use_pre     <= 1'b0;
      ctrl_pre    <= '0;
    end else if (!freeze) begin
      toggle_sync <= {toggle_sync[0], toggle};
      toggle_last <= toggle_sync[1];
      if (take) begin
        shadow_lo   <= bank_lo[toggle_sync[1]];
        shadow_hi   <= bank_hi[toggle_sync[1]];
        shadow_frac <= bank_frac[toggle_sync[1]];
        copied      <= 1'b1;
      end
      if (copied) begin
        ctrl_pre <= sum[FRAC_BITS] ? shadow_hi : shadow_lo;
        use_pre  <= 1'b1;
      end
    end
  end

  // until the prescaler runs, and through the nap's walk, the lines come from the reference side
  assign ctrl = (use_pre && !direct) ? ctrl_pre : ctrl_ref;

endmodule
