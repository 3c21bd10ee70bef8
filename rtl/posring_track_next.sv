`timescale 1ns / 1ps
module posring_track_next
  import posring_pkg::*;
#(
    parameter bit LATE = 1'b0   // the decision this next state is for, a load aside
) (
    input  logic                 nap_exit,      // a warm restart: the walk from the slow side
    input  logic                 nap_bias,      // and the word steps slow by the bias first
    input  logic [3:0]           nap_bound,     // the nap's drift bound, LSB
    input  logic                 probe,         // an early decision now starts the probe
    input  logic                 alarm,         // an early decision now raises the alarm
    input  logic [2:0]           walk_back,     // LSB given back at the walk's first early decision
    input  logic                 walk_half,     // the walk steps half an LSB, else one
    input  logic                 step,          // this period's decision counts
    input  logic [2:0]           shift_k,
    input  logic [FINE_BITS-1:0] fine_max,      // rail of the band in force
    input  track_state_t         now,
    output track_state_t         next,
    output logic [FINE_BITS-1:0] fine_next,
    output logic [FRAC_BITS-1:0] frac_next
);

  localparam int AW = TRACK_ACC_BITS;

  // the search steps up to 2^SEARCH_EXP LSB a decision
  localparam logic [3:0] SEARCH_EXP = 4'd3;

  // The nap's walk drives the lines straight from clk_ref, so its loop delay is one period at every
  // N and it steps two LSB a decision. Its first early decision comes four to six LSB past the word
  // the loop settles on, because e lags the lines there, so the step back is five and the hand-over's
  // four steps of a quarter and four of an eighth LSB take out what is left.
  localparam logic [2:0] NAP_PACE  = 3'd2;
  localparam logic [3:0] NAP_BACK  = 4'd5;
  localparam logic [3:0] HAND_OVER = 4'd8;

  logic [AW-1:0]        top, unit_mask, lsb, back, half, pace, bias, delta, shifted, tracked;
  logic [AW:0]          up;
  logic [3:0]           k, exp_max, gear;
  logic [4:0]           give, give_max;
  logic                 same, probe_now, alarm_now;

  assign k         = 4'd4 + ((shift_k > 3'd3) ? 4'd3 : {1'b0, shift_k});
  assign exp_max   = k + SEARCH_EXP;
  assign unit_mask = (AW'(1) << k) - AW'(1);
  assign top       = (AW'(fine_max) << k) | unit_mask;
  assign lsb       = AW'(1) << k;
  assign back      = (now.nap_walk ? AW'(NAP_BACK) : AW'(walk_back)) << k;
  assign half      = AW'(1) << (k - 4'd1);
  assign pace      = now.nap_walk ? AW'(NAP_PACE) << k : (walk_half ? half : lsb);
  assign bias      = AW'({1'b0, nap_bound} + 5'd1) << k;
  assign give_max  = walk_half ? 5'd3 : 5'd2;
  assign give      = (now.run == '0) ? '0 : ((now.run - 5'd1 > give_max) ? give_max : now.run - 5'd1);

  // probe and alarm stand for an early decision
  assign probe_now = probe && !LATE;
  assign alarm_now = alarm && !LATE;
  assign same      = now.have_last && (LATE == now.last);

  always_comb begin
    tracked        = now.acc;
    next.step_exp  = now.step_exp;
    next.run       = now.run;
    next.last      = now.last;
    next.have_last = now.have_last;
    next.odd       = now.odd;
    next.armed     = now.armed;
    next.turned    = now.turned;
    next.walk      = now.walk;
    next.walked    = now.walked;
    next.probing   = now.probing && !alarm_now;
    next.early_exp = now.early_exp;
    next.land      = now.land;
    next.nap_walk  = now.nap_walk;
    next.hand      = now.hand;
    next.held      = now.held;
    delta          = '0;
    up             = '0;
    gear           = '0;

    if (nap_exit) begin
      // the ring restarts slow of the retained word whichever way the nap moved it, and walks up
      if (nap_bias) tracked = (now.acc < bias) ? half : ((now.acc - bias) & ~unit_mask) | half;
      next.probing   = 1'b0;
      next.step_exp  = '0;
      next.run       = '0;
      next.have_last = 1'b0;
      next.odd       = 1'b1;
      next.armed     = 1'b0;
      next.turned    = 1'b0;
      next.walk      = 1'b1;
      next.walked    = 1'b0;
      next.early_exp = '0;
      next.land      = 2'd0;
      next.nap_walk  = 1'b1;
      next.hand      = '0;
    end else if (step && now.land != '0) begin
      // The lines follow a hop through the clk_pre handshake, so the first decisions after it
      // read the old band's lines. Taken as the landing's, they stepped it two LSB slow.
      next.land = now.land - 2'd1;
    end else if ((probe_now || alarm_now) && !now.walk && now.step_exp == '0) begin
      // the decision that raised the probe or the alarm is the walk's first
      next.walk      = 1'b1;
      next.probing   = probe_now && !alarm_now;
      next.walked    = 1'b0;
      next.early_exp = '0;
      next.run       = 5'd1;
      next.odd       = 1'b1;
      next.last      = 1'b0;
      next.have_last = 1'b1;
      tracked        = (now.acc < lsb) ? '0 : now.acc - lsb;
    end else if (step && now.walk) begin
      // The walk enters lock from the slow side. A late decision reads the frequency directly and
      // steps the walk's pace; the first early one after it takes back the loop delay's overshoot and
      // hands over to the shift-k loop. An early start steps slow by one LSB, doubling every second
      // decision of a run longer than 8 up to 8 LSB.
      next.run = same ? ((now.run == 5'd31) ? now.run : now.run + 5'd1) : 5'd1;
      if (LATE && now.probing) begin
        // The probe's first late decision comes two to three steps after the word crossed (the
        // decision, the handshake and a whole period on the new lines), one more below N = 18.
        // Giving back two, or three, but never the first step, leaves the ring about one LSB slow.
        up           = {1'b0, now.acc} + {1'b0, AW'(give) << k};
        tracked      = (up > {1'b0, top}) ? top : up[AW-1:0];
        next.walk    = 1'b0;
        next.probing = 1'b0;
      end else if (LATE) begin
        up          = {1'b0, now.acc} + {1'b0, pace};
        tracked     = (up > {1'b0, top}) ? top : up[AW-1:0];
        next.walked = 1'b1;
      end else if (now.walked) begin
        tracked       = (now.acc < back) ? '0 : ((now.acc - back) & ~unit_mask) | half;
        next.walk     = 1'b0;
        next.nap_walk = 1'b0;
        if (now.nap_walk) next.hand = HAND_OVER;
      end else if (now.probing) begin
        tracked = (now.acc < lsb) ? '0 : now.acc - lsb;
      end else begin
        if (next.run > 5'd8 && !now.odd && now.early_exp != 2'd3) next.early_exp = now.early_exp + 2'd1;
        if (next.run > 5'd8) next.odd = ~now.odd;
        delta = lsb << next.early_exp;
        tracked = (now.acc < delta) ? '0 : now.acc - delta;
      end
      next.last      = LATE;
      next.have_last = 1'b1;
    end else if (step) begin
      next.run = same ? ((now.run == 5'd31) ? now.run : now.run + 5'd1) : 5'd1;

      // halve at each turn of sign, double every second decision of a run longer than 8 until the
      // first turn. The search is armed by a load (start, hop) and disarmed at the turn
      // that brings it back to one unit. After its first turn it only halves: in tracking the loop's
      // own runs are longer than 8, and doubling again there grows a limit cycle of several words.
      if (now.have_last && !same) begin
        next.step_exp = (now.step_exp == '0) ? '0 : now.step_exp - 4'd1;
        next.odd      = 1'b1;
        if (now.armed) next.turned = 1'b1;
        if (next.step_exp == '0) next.armed = 1'b0;
      end else if (next.run > 5'd8 && now.armed && !now.turned) begin
        if (now.odd && now.step_exp < exp_max) next.step_exp = now.step_exp + 4'd1;
        next.odd = ~now.odd;
      end

      delta = AW'(1) << next.step_exp;
      if (now.hand != '0) begin
        next.hand = now.hand - 4'd1;
        gear      = (now.hand > 4'd8) ? 4'd1 : (now.hand > 4'd4) ? 4'd2 : 4'd3;
        if (next.step_exp < k - gear) delta = AW'(1) << (k - gear);
      end
      if (LATE) begin
        up      = {1'b0, now.acc} + {1'b0, delta};
        tracked = (up > {1'b0, top}) ? top : up[AW-1:0];
      end else begin
        tracked = (now.acc < delta) ? '0 : now.acc - delta;
      end
      next.last      = LATE;
      next.have_last = 1'b1;
    end
    if (tracked > top) tracked = top;
    next.acc = tracked;
  end

  assign shifted   = tracked >> k;
  assign fine_next = (shifted > AW'(fine_max)) ? fine_max : shifted[FINE_BITS-1:0];
  assign frac_next = FRAC_BITS'((tracked & unit_mask) << (4'(FRAC_BITS) - k));

endmodule
