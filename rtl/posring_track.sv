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
    input  logic                 load_locked,   // codes known to be locked: no walk
    input  logic [1:0]           land_wait,     // decisions a hop's walk lets pass, made on the old lines
    input  logic                 nap_exit,      // a warm restart: the walk from the slow side
    input  logic                 nap_bias,      // and the word steps slow by the bias first
    input  logic [3:0]           nap_bound,     // the nap's drift bound, LSB
    input  logic                 restart,       // the restart word from the ring's start
    input  logic                 restore,       // and the word back from the first injection
    input  logic [6:0]           slip,          // the restart word's slip, LSB
    input  logic                 probe,         // an early decision now starts the probe
    input  logic                 alarm,         // an early decision now raises the alarm
    input  logic [2:0]           walk_back,     // LSB given back at the walk's first early decision
    input  logic                 walk_half,     // the walk steps half an LSB, else one
    input  logic                 step,          // this period's decision counts
    input  logic                 late,
    input  logic [2:0]           shift_k,
    input  logic [FINE_BITS-1:0] fine_max,      // rail of the band in force
    input  logic [FINE_BITS-1:0] load_max,      // rail of the band a load brings
    output logic [1:0][FINE_BITS-1:0] fine_next, // next word after an early (0) and a late (1) decision
    output logic [1:0][FRAC_BITS-1:0] frac_next,
    output logic [FINE_BITS-1:0] fine_d,
    output logic [FINE_BITS-1:0] fine_q,
    output logic                 rail_lo,
    output logic                 rail_hi,
    output logic                 searching,
    output logic                 walking,
    output logic                 direct,        // the nap's walk drives the lines from clk_ref
    output logic                 handing        // the hand-over after the nap's walk
);

  localparam int AW = TRACK_ACC_BITS;

  track_state_t         state_q, state_d, loaded, decided, moved;
  track_state_t [1:0]   next;
  logic [1:0][FINE_BITS-1:0] fine_track;
  logic [1:0][FRAC_BITS-1:0] frac_track;
  logic [FINE_BITS-1:0] load_clamped, rail_max;
  logic [3:0]           k;

  // The decision is taken on clk_ref's fall, so the next state is formed for both signs over the
  // whole period and the decision only selects at the rise. Each sign's logic is kept a module of
  // its own and the selection is an and-or: flattened, synthesis merged the two and put the
  // decision back at the head of the path. A load comes last, outside the two modules, so that the
  // codes it brings join the path at its end.
  for (genvar h = 0; h < 2; h++) begin : g_next
    (* keep_hierarchy *)
    posring_track_next #(.LATE(h == 1)) u_next (
        .nap_exit    (nap_exit),
        .nap_bias    (nap_bias),
        .nap_bound   (nap_bound),
        .probe       (probe),
        .alarm       (alarm),
        .walk_back   (walk_back),
        .walk_half   (walk_half),
        .step        (step),
        .shift_k     (shift_k),
        .fine_max    (fine_max),
        .now         (state_q),
        .next        (next[h]),
        .fine_next   (fine_track[h]),
        .frac_next   (frac_track[h])
    );
  end

  assign decided = ({$bits(track_state_t){late}} & next[1]) | ({$bits(track_state_t){!late}} & next[0]);

  // a load: the accumulator at the code, clamped to its band's rail, and the search armed afresh
  assign k            = 4'd4 + ((shift_k > 3'd3) ? 4'd3 : {1'b0, shift_k});
  assign load_clamped = (load_fine > load_max) ? load_max : load_fine;

  always_comb begin
    loaded           = '0;
    loaded.acc       = (AW'(load_clamped) << k) | (load_half ? (AW'(1) << (k - 4'd1)) : AW'(0));
    loaded.odd       = 1'b1;
    loaded.last      = 1'b1;
    loaded.have_last = load_search;
    loaded.walk      = !load_locked;
    loaded.land      = load_search ? land_wait : 2'd0;
  end

  // The ring's first period after a restart, to the first injection, runs on a slower word than
  // the retained one, because the restart comes at the end of a pulse and would else meet that
  // injection about T/2 early. Near the low rail the word slips only as far as word 0. Like a load,
  // the restart word and its end join the path at its end.
  logic [AW-1:0]        top;
  logic [6:0]           slip_taken;
  logic [FINE_BITS-1:0] moved_fine;
  logic                 move;

  assign top        = (AW'(fine_max) << k) | ((AW'(1) << k) - AW'(1));
  assign slip_taken = ((AW'(slip) << k) > state_q.acc) ? 7'(state_q.acc >> k) : slip;
  assign move       = restart || restore;

  always_comb begin
    moved = state_q;
    if (restart) begin
      moved.acc  = state_q.acc - (AW'(slip_taken) << k);
      moved.held = slip_taken;
    end else begin
      moved.acc  = state_q.acc + (AW'(state_q.held) << k);
      moved.held = '0;
      if (moved.acc > top) moved.acc = top;
    end
  end

  assign moved_fine = FINE_BITS'(moved.acc >> k);
  assign state_d    = load ? loaded : move ? moved : decided;

  for (genvar h = 0; h < 2; h++) begin : g_load
    assign fine_next[h] = load ? load_clamped : move ? moved_fine : fine_track[h];
    assign frac_next[h] = load ? FRAC_BITS'((loaded.acc & ((AW'(1) << k) - AW'(1))) << (4'(FRAC_BITS) - k))
                        : move ? FRAC_BITS'((moved.acc & ((AW'(1) << k) - AW'(1))) << (4'(FRAC_BITS) - k))
                               : frac_track[h];
  end

  assign fine_d   = ({FINE_BITS{late}} & fine_next[1]) | ({FINE_BITS{!late}} & fine_next[0]);
  assign rail_max = load ? load_max : fine_max;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= '0;
      state_q.odd  <= 1'b1;
      fine_q       <= '0;
      rail_lo      <= 1'b1;
      rail_hi      <= 1'b0;
    end else begin
      state_q <= state_d;
      fine_q  <= fine_d;
      // the rails of the band in force from this edge
      rail_lo <= (fine_d == '0);
      rail_hi <= (fine_d >= rail_max);
    end
  end

  assign searching = (state_q.walk && !state_q.probing) || (state_q.step_exp != '0);
  assign walking   = state_q.walk;
  assign direct    = state_q.nap_walk || (state_q.hand != '0);
  assign handing   = (state_q.hand != '0);

endmodule
