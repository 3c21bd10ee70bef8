`timescale 1ns / 1ps
package posring_pkg;

  // code lines of posring_dco
  localparam int LINES     = 24;
  localparam int TRISTATES = 15;
  localparam int RANKS     = 9;

  // band b enables tri-states 0..b-1; the band word keeps a bit above the top band, so an
  // override beyond it is seen, flagged and clamped rather than wrapped
  localparam int BANDS     = TRISTATES + 1;
  localparam int BAND_TOP  = BANDS - 1;
  localparam int BAND_BITS = 5;
  localparam int FINE_BITS = 9;
  localparam int FRAC_BITS = 7;

  localparam logic [BAND_BITS-1:0] BAND_MAX = BAND_BITS'(BAND_TOP);

  // the tracking loop's accumulator: the fine word's integer bits over fractions of k = 4..7 bits
  localparam int TRACK_ACC_BITS = FINE_BITS + FRAC_BITS;

  typedef struct packed {
    logic [TRACK_ACC_BITS-1:0] acc;
    logic [3:0]                step_exp;
    logic [4:0]                run;
    logic                      last;
    logic                      have_last;
    logic                      odd;
    logic                      armed;
    logic                      turned;
    logic                      walk;
    logic                      walked;
    logic                      probing;
    logic [1:0]                early_exp;
    logic [1:0]                land;
    logic                      nap_walk;
    logic [3:0]                hand;
    logic [6:0]                held;
  } track_state_t;

  // tri-state t sits in stage t % 4 + 1
  function automatic int tristate_line(input int t);
    return 4 * (t % 4) + t / 4;
  endfunction

  // rank 8 takes C15, the line of the tri-state that stage 4 does not have
  function automatic int rank_line(input int r);
    return (r < 8) ? 16 + r : 15;
  endfunction

endpackage
