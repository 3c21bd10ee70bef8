`timescale 1ns / 1ps
module posring_track
  import posring_pkg::*;
(
    input  logic                 clk,           // clk_ref (gated)
    input  logic                 rst_n,
    input  logic                 load,
    input  logic [FINE_BITS-1:0] load_fine,
    input  logic                 load_half,     // fraction at half an LSB, else 0
    input  logic                 load_search,   // a hop: search from the landing code
    input  logic [1:0]           land_wait,     // decisions a hop's walk lets pass, made on the old lines
    input  logic                 nap_exit,      // a warm restart after a nap: step slow by the bias
    input  logic [3:0]           nap_bound,     // the nap's drift bound, LSB
    input  logic                 relock,        // start the relock search
    input  logic                 probe,         // an early run in lock: walk down until a late decision
    input  logic                 alarm,         // an early run too long: walk from the early side
    input  logic [2:0]           walk_back,     // LSB given back at the walk's first early decision
    input  logic                 walk_half,     // the walk steps half an LSB, else one
    input  logic [2:0]           relock_exp,    // its first step, 2^relock_exp LSB
    input  logic                 step,          // this period's decision counts
    input  logic                 late,
    input  logic [2:0]           shift_k,
    input  logic [FINE_BITS-1:0] fine_max,
    output logic [FINE_BITS-1:0] fine_d,
    output logic [FRAC_BITS-1:0] frac_d,
    output logic [FINE_BITS-1:0] fine_q,
    output logic                 rail_lo,
    output logic                 rail_hi,
    output logic                 searching,
    output logic                 walking
);

  // the fine word's integer bits over fractions of k = 4..7 bits
  localparam int AW = FINE_BITS + FRAC_BITS;

  // the search steps up to 2^SEARCH_EXP LSB a decision
  localparam logic [3:0] SEARCH_EXP = 4'd3;

  logic [AW-1:0]        acc_q, acc_d, top, unit_mask, load_acc;
  logic [AW:0]          up;
  logic [3:0]           k, step_exp_q, step_exp_d, exp_max;
  logic [FINE_BITS-1:0] load_clamped;
  logic [AW-1:0]        delta, shifted;
  logic [4:0]           run_q, run_d, give, give_max;
  logic                 last_q, have_last_q, odd_q, relock_q, skip_q, armed_q, turned_q;
  logic                 take, same;
  logic                 last_d, have_last_d, odd_d, relock_d, skip_d, armed_d, turned_d;
  logic                 walk_q, walk_d, walked_q, walked_d, probing_q, probing_d;
  logic [1:0]           early_exp_q, early_exp_d;
  logic [1:0]           land_q, land_d;
  logic [AW-1:0]        lsb, back, half, pace, bias;

  assign k         = 4'd4 + ((shift_k > 3'd3) ? 4'd3 : {1'b0, shift_k});
  assign exp_max   = k + SEARCH_EXP;
  assign unit_mask = (AW'(1) << k) - AW'(1);
  assign top       = (AW'(fine_max) << k) | unit_mask;
  assign load_clamped = (load_fine > fine_max) ? fine_max : load_fine;
  assign load_acc  = (AW'(load_clamped) << k) | (load_half ? (AW'(1) << (k - 4'd1)) : AW'(0));
  assign lsb       = AW'(1) << k;
  assign back      = AW'(walk_back) << k;
  assign half      = AW'(1) << (k - 4'd1);
  assign pace      = walk_half ? half : lsb;
  assign bias      = AW'({1'b0, nap_bound} + 5'd1) << k;
  assign give_max  = walk_half ? 5'd3 : 5'd2;
  assign give      = (run_q == '0) ? '0 : ((run_q - 5'd1 > give_max) ? give_max : run_q - 5'd1);

  // relock decides every second period while its step is above one unit
  assign take = step && !(relock_q && skip_q);
  assign same = have_last_q && (late == last_q);

  always_comb begin
    acc_d       = acc_q;
    step_exp_d  = step_exp_q;
    run_d       = run_q;
    last_d      = last_q;
    have_last_d = have_last_q;
    odd_d       = odd_q;
    relock_d    = relock_q;
    armed_d     = armed_q;
    turned_d    = turned_q;
    walk_d      = walk_q;
    walked_d    = walked_q;
    probing_d   = probing_q && !alarm;
    early_exp_d = early_exp_q;
    land_d      = land_q;
    skip_d      = step ? ~skip_q : skip_q;
    delta       = '0;
    up          = '0;

    if (load) begin
      acc_d       = load_acc;
      step_exp_d  = '0;
      relock_d    = 1'b0;
      skip_d      = 1'b0;
      odd_d       = 1'b1;
      run_d       = 5'd0;
      last_d      = 1'b1;
      have_last_d = load_search;
      armed_d     = 1'b0;
      turned_d    = 1'b0;
      walk_d      = 1'b1;
      walked_d    = 1'b0;
      probing_d   = 1'b0;
      early_exp_d = '0;
      land_d      = load_search ? land_wait : 2'd0;
    end else if (nap_exit) begin
      // the ring restarts slow of the retained word whichever way the nap moved it
      acc_d       = (acc_q < bias) ? half : ((acc_q - bias) & ~unit_mask) | half;
      probing_d   = 1'b0;
    end else if (relock) begin
      step_exp_d  = ({1'b0, relock_exp} + k > exp_max) ? exp_max : {1'b0, relock_exp} + k;
      relock_d    = 1'b1;
      skip_d      = 1'b0;
      run_d       = '0;
      have_last_d = 1'b0;
      odd_d       = 1'b1;
      armed_d     = 1'b1;
      turned_d    = 1'b0;
      walk_d      = 1'b0;
      probing_d   = 1'b0;
      land_d      = 2'd0;
    end else if (take && land_q != '0) begin
      // The lines follow a hop through the clk_pre handshake, so the first decisions after it
      // read the old band's lines. Taken as the landing's, they stepped it two LSB slow.
      land_d = land_q - 2'd1;
    end else if ((probe || alarm) && !walk_q && !relock_q && step_exp_q == '0) begin
      // the decision that raised the probe or the alarm is the walk's first
      walk_d      = 1'b1;
      probing_d   = probe && !alarm;
      walked_d    = 1'b0;
      early_exp_d = '0;
      run_d       = 5'd1;
      odd_d       = 1'b1;
      last_d      = 1'b0;
      have_last_d = 1'b1;
      acc_d       = (acc_q < lsb) ? '0 : acc_q - lsb;
    end else if (take && walk_q) begin
      // The walk enters lock from the slow side. A late decision reads the frequency directly and
      // steps the walk's pace; the first early one after it takes back the loop delay's overshoot and
      // hands over to the shift-k loop. An early start steps slow by one LSB, doubling every second
      // decision of a run longer than 8 up to 8 LSB.
      run_d = same ? ((run_q == 5'd31) ? run_q : run_q + 5'd1) : 5'd1;
      if (late && probing_q) begin
        // The probe's first late decision comes two to three steps after the word crossed (the
        // decision, the handshake and a whole period on the new lines), one more below N = 18.
        // Giving back two, or three, but never the first step, leaves the ring about one LSB slow.
        up        = {1'b0, acc_q} + {1'b0, AW'(give) << k};
        acc_d     = (up > {1'b0, top}) ? top : up[AW-1:0];
        walk_d    = 1'b0;
        probing_d = 1'b0;
      end else if (late) begin
        up       = {1'b0, acc_q} + {1'b0, pace};
        acc_d    = (up > {1'b0, top}) ? top : up[AW-1:0];
        walked_d = 1'b1;
      end else if (walked_q) begin
        acc_d  = (acc_q < back) ? '0 : ((acc_q - back) & ~unit_mask) | half;
        walk_d = 1'b0;
      end else if (probing_q) begin
        acc_d = (acc_q < lsb) ? '0 : acc_q - lsb;
      end else begin
        if (run_d > 5'd8 && !odd_q && early_exp_q != 2'd3) early_exp_d = early_exp_q + 2'd1;
        if (run_d > 5'd8) odd_d = ~odd_q;
        delta = lsb << early_exp_d;
        acc_d = (acc_q < delta) ? '0 : acc_q - delta;
      end
      last_d      = late;
      have_last_d = 1'b1;
    end else if (take) begin
      run_d = same ? ((run_q == 5'd31) ? run_q : run_q + 5'd1) : 5'd1;

      // halve at each turn of sign, double every second decision of a run longer than 8 until the
      // first turn. The search is armed by a load (start, hop) or a relock and disarmed at the turn
      // that brings it back to one unit. After its first turn it only halves: in tracking the loop's
      // own runs are longer than 8, and doubling again there grows a limit cycle of several words.
      if (have_last_q && !same) begin
        step_exp_d = (step_exp_q == '0) ? '0 : step_exp_q - 4'd1;
        odd_d      = 1'b1;
        if (armed_q) turned_d = 1'b1;
        if (step_exp_d == '0) armed_d = 1'b0;
      end else if (run_d > 5'd8 && armed_q && !turned_q) begin
        if (odd_q && step_exp_q < exp_max) step_exp_d = step_exp_q + 4'd1;
        odd_d = ~odd_q;
      end
      if (step_exp_d == '0) relock_d = 1'b0;

      delta = AW'(1) << step_exp_d;
      if (late) begin
        up    = {1'b0, acc_q} + {1'b0, delta};
        acc_d = (up > {1'b0, top}) ? top : up[AW-1:0];
      end else begin
        acc_d = (acc_q < delta) ? '0 : acc_q - delta;
      end
      last_d      = late;
      have_last_d = 1'b1;
    end
    if (acc_d > top) acc_d = top;
  end

  assign shifted = acc_d >> k;
  assign fine_d  = (shifted > AW'(fine_max)) ? fine_max : shifted[FINE_BITS-1:0];
  assign frac_d  = FRAC_BITS'((acc_d & unit_mask) << (4'(FRAC_BITS) - k));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc_q       <= '0;
      fine_q      <= '0;
      step_exp_q  <= '0;
      run_q       <= '0;
      last_q      <= 1'b0;
      have_last_q <= 1'b0;
      odd_q       <= 1'b1;
      relock_q    <= 1'b0;
      skip_q      <= 1'b0;
      armed_q     <= 1'b0;
      turned_q    <= 1'b0;
      walk_q      <= 1'b0;
      walked_q    <= 1'b0;
      probing_q   <= 1'b0;
      early_exp_q <= '0;
      land_q      <= '0;
      rail_lo     <= 1'b1;
      rail_hi     <= 1'b0;
    end else begin
      acc_q       <= acc_d;
      fine_q      <= fine_d;
      step_exp_q  <= step_exp_d;
      run_q       <= run_d;
      last_q      <= last_d;
      have_last_q <= have_last_d;
      odd_q       <= odd_d;
      relock_q    <= relock_d;
      skip_q      <= skip_d;
      armed_q     <= armed_d;
      turned_q    <= turned_d;
      walk_q      <= walk_d;
      walked_q    <= walked_d;
      probing_q   <= probing_d;
      early_exp_q <= early_exp_d;
      land_q      <= land_d;
      // the rails of the band in force from this edge
      rail_lo     <= (fine_d == '0);
      rail_hi     <= (fine_d >= fine_max);
    end
  end

  assign searching = relock_q || (walk_q && !probing_q) || (step_exp_q != '0);
  assign walking   = walk_q;

endmodule
