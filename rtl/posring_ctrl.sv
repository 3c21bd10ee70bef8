`timescale 1ns / 1ps
// posring_ctrl: posring's logic, for now the part that acts in the loop.
//
// What it holds now: a reset synchroniser, the start-up sequencer in preset mode, the capture
// of the detector's decision, the drift-tracking loop (posring_track), the warm lock detector
// (posring_lockdet) and the band/fine encoder (posring_enc) with registered control lines.
// Band search, fine search, standby, the reference monitor and the APB3 registers come in the
// next issue; the sequencer's IDLE state is where the band search will start, and clk_pre (the
// prescaler's fout/8) is kept as an input for its counters.
//
// Reset: rst_n clears every flop at once (asynchronous, active low); its release passes two
// clk_ref flops, so the logic leaves reset on the second rising edge after rst_n rises. From
// reset every output is 0: ctrl = 0 (band 0, fine 0), ring, injection, detector and divider
// stopped (div_rstn = 0), LOCK low.
//
// Preset mode (preset = 1), counted in rising edges of clk_ref from the first one out of reset:
//   edge 0    IDLE -> LOADED   band <= preset_band (16 at most), acc <= preset fine
//                              (posring_track), ctrl <= the codes: they load at once
//   edge 1.5  (LOADED -> DIVON at edge 1) div_rstn rises on the falling edge after edge 1
//   edge 2.5  (DIVON -> START1 at edge 2) run, inj_en, det_en rise together on the falling edge
//             after edge 2; the pulse generator's latch lets the ring start at the next
//             injection pulse (edge 3)
//   edge 3    START1 -> START2 the decision of edge 3 comes from the ring's start: not counted
//   edge 4    START2 -> TRACK  tracking on: the decisions of edge 4 on are counted
//   edge 5 on                  each edge applies the decision made just after the edge before
// With preset = 0 the logic waits in IDLE with everything stopped (the band search's place).
//
// The decision: LATE changes just after each rising edge of clk_ref (the detector decides at
// the injection); it is captured on the falling edge, and the tracking loop and the lock
// detector use it at the next rising edge.
//
// The control lines ctrl[23:0] are flops loaded from the encoder of the next band and fine word,
// so they change once, just after a rising edge, with no glitch from the encoder's logic; the
// loop's delay stays two reference periods (a decision made at edge n moves the codes at edge
// n+1, and the decision of edge n+2 sees them).
module posring_ctrl (
    input  logic        clk_ref,      // REFB, 25 MHz
    input  logic        clk_pre,      // posring_div8.Q, fout/8 (for the next issue's counters)
    input  logic        rst_n,        // asynchronous, active low
    input  logic        late,         // posring_bbpd.LATE
    input  logic        preset,       // 1: start from preset codes (the loop bench)
    input  logic [4:0]  preset_band,  // preset band, 0..16
    input  logic [7:0]  preset_fine,  // preset fine word
    input  logic [2:0]  shift_k,      // tracking loop shift, k = 4 + shift_k (at most 7)
    output logic [23:0] ctrl,         // C0..C23
    output logic        inj_en,       // posring_pulsegen.INJ_EN
    output logic        det_en,       // posring_pulsegen.DET_EN
    output logic        run,          // posring_pulsegen.RUN
    output logic        div_rstn,     // posring_div8.RSTN
    output logic        lock,         // LOCK
    output logic [4:0]  band,         // band in force (observation)
    output logic [7:0]  fine          // fine word in force (observation)
);

  // ---- reset synchroniser: asynchronous assertion, release on clk_ref ----
  logic [1:0] rst_sync;
  logic       rst_s_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_s_n = rst_sync[1];

  // ---- the decision, captured on the falling edge ----
  logic late_q;

  always_ff @(negedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) late_q <= 1'b0;
    else          late_q <= late;
  end

  // ---- sequencer ----
  typedef enum logic [2:0] {
    S_IDLE   = 3'd0,   // after reset; the band search will start here
    S_LOADED = 3'd1,   // codes loaded, divider still in reset
    S_DIVON  = 3'd2,   // divider released
    S_START1 = 3'd3,   // ring, injection and detector on; ring starts at the next injection
    S_START2 = 3'd4,   // first decision of the running ring
    S_TRACK  = 3'd5    // tracking and lock detection
  } state_t;

  state_t state_q, state_d;
  logic   load;

  always_comb begin
    state_d = state_q;
    load    = 1'b0;
    case (state_q)
      S_IDLE:   if (preset) begin state_d = S_LOADED; load = 1'b1; end
      S_LOADED: state_d = S_DIVON;
      S_DIVON:  state_d = S_START1;
      S_START1: state_d = S_START2;
      S_START2: state_d = S_TRACK;
      S_TRACK:  state_d = S_TRACK;
      default:  state_d = S_IDLE;
    endcase
  end

  // The enables and div_rstn are decoded from the next state on the rising edge and launched to
  // the analog blocks on the falling edge, half a reference period from any injection pulse:
  // RUN then never changes while the pulse generator's latch is open, and INJ_EN never cuts or
  // starts a pulse, whatever the delay of the logic's output cells.
  logic div_on_d, ring_on_d, track_d, track_q, div_on_q, ring_on_q;
  assign div_on_d  = (state_d == S_DIVON) || (state_d == S_START1) || (state_d == S_START2) ||
                     (state_d == S_TRACK);
  assign ring_on_d = (state_d == S_START1) || (state_d == S_START2) || (state_d == S_TRACK);
  assign track_d   = (state_d == S_TRACK);

  always_ff @(posedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) begin
      state_q   <= S_IDLE;
      div_on_q  <= 1'b0;
      ring_on_q <= 1'b0;
      track_q   <= 1'b0;
    end else begin
      state_q   <= state_d;
      div_on_q  <= div_on_d;
      ring_on_q <= ring_on_d;
      track_q   <= track_d;
    end
  end

  always_ff @(negedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) begin
      div_rstn <= 1'b0;
      run      <= 1'b0;
      inj_en   <= 1'b0;
      det_en   <= 1'b0;
    end else begin
      div_rstn <= div_on_q;
      run      <= ring_on_q;
      inj_en   <= ring_on_q;
      det_en   <= ring_on_q;
    end
  end

  // ---- band register ----
  logic [4:0] band_d;
  assign band_d = load ? ((preset_band > 5'd16) ? 5'd16 : preset_band) : band;

  always_ff @(posedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) band <= 5'd0;
    else          band <= band_d;
  end

  // ---- encoder of the next codes, its rail, and the tracking loop ----
  logic [7:0]  fine_d, fine_max_d;
  logic [23:0] ctrl_d;
  logic        rail;

  posring_enc u_enc (
      .band     (band_d),
      .fine     (fine_d),
      .ctrl     (ctrl_d),
      .fine_max (fine_max_d)
  );

  posring_track u_track (
      .clk       (clk_ref),
      .rst_n     (rst_s_n),
      .load      (load),
      .fine_load (preset_fine),
      .step      (track_q),
      .late      (late_q),
      .shift_k   (shift_k),
      .fine_max  (fine_max_d),
      .fine_d    (fine_d),
      .fine_q    (fine),
      .rail      (rail)
  );

  always_ff @(posedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) ctrl <= 24'd0;
    else          ctrl <= ctrl_d;
  end

  // ---- lock ----
  posring_lockdet u_lockdet (
      .clk   (clk_ref),
      .rst_n (rst_s_n),
      .en    (track_q),
      .late  (late_q),
      .rail  (rail),
      .lock  (lock)
  );

  // clk_pre has no load yet: the band search's counters come in the next issue.
  logic unused_clk_pre;
  assign unused_clk_pre = clk_pre;

endmodule
