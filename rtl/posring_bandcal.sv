`timescale 1ns / 1ps
module posring_bandcal
  import posring_pkg::*;
(
    input  logic                 clk,          // clk_ref (gated)
    input  logic                 rst_n,
    input  logic                 clk_pre,
    input  logic                 pre_rst_n,
    input  logic [4:0]           n,
    input  logic                 start,        // ring running, injection off
    input  logic                 abort,
    input  logic [FINE_BITS-1:0] fine_max,     // of band
    input  logic                 lock_count,   // a 1024-cycle count of the tracking ring
    input  logic [BAND_BITS-1:0] band_now,     // band in force, for the hop table's entries
    input  logic [BAND_BITS-1:0] band_next,    // band in force from the next edge
    output logic                 done,
    output logic                 fail_fast,
    output logic                 fail_slow,
    output logic [BAND_BITS-1:0] band,
    output logic [FINE_BITS-1:0] fine,
    output logic                 up_valid,
    output logic [FINE_BITS-1:0] up_code,
    output logic                 down_valid,
    output logic [FINE_BITS-1:0] down_code,
    output logic                 next_up_valid,     // the entries for band_next
    output logic [FINE_BITS-1:0] next_up_code,
    output logic                 next_down_valid,
    output logic [FINE_BITS-1:0] next_down_code,
    output logic                 lock_done,
    output logic                 lock_ok,
    output logic [15:0]          last_count,
    output logic [5:0]           pace,         // ring cycles a reference period, at most, for the next count
    output logic [1:0]           stage         // 0 idle, 1 band, 2 fine, 3 hop table
);

  localparam logic [2:0] SETTLE = 3'd4;   // reference periods from a code change to a window

  // The fine search resolves bits 5 and up on 64-cycle windows, the hop table bits 3 and up on
  // 1024-cycle windows, and the lower bits take the next longer window. The limits are set by the
  // LSB's size in frequency (about 0.05%), not by the width of the word.
  localparam int BIT_BITS   = $clog2(FINE_BITS);
  localparam int FINE_SHORT = 5;
  localparam int HOP_SHORT  = 3;
  localparam logic [BIT_BITS-1:0] BIT_TOP = BIT_BITS'(FINE_BITS - 1);

  typedef enum logic [1:0] {IDLE, WAIT, COUNT, NEXT} step_t;
  typedef enum logic [2:0] {P_FAST, P_BAND, P_FINE, P_UP_REF, P_UP, P_DOWN_REF, P_DOWN, P_LOCK} phase_t;

  // Hop table entries 0 to 3 hold the code in band s + 1 that matches the top rail of band
  // s = found - 2 .. found + 1, entries 4 to 7 the code in band s - 1 that matches fine word 0 of
  // band s = found - 1 .. found + 2, so two hops each way and the hops back find their codes.
  localparam int ENTRIES = 8;

  // source and target bands of each entry, as signed offsets from the calibrated band
  function automatic logic signed [6:0] entry_source(input logic [3:0] index, input logic [BAND_BITS-1:0] found);
    return (index < 4'd4) ? 7'(found) - 7'sd2 + 7'(index) : 7'(found) - 7'sd5 + 7'(index);
  endfunction

  function automatic logic signed [6:0] entry_target(input logic [3:0] index, input logic [BAND_BITS-1:0] found);
    return (index < 4'd4) ? entry_source(index, found) + 7'sd1 : entry_source(index, found) - 7'sd1;
  endfunction

  logic [FINE_BITS-1:0] table_code [ENTRIES];
  logic [ENTRIES-1:0]   table_valid;
  logic [3:0]           entry, first_entry, after_entry, upcoming;

  step_t       step;
  phase_t      phase;
  logic [2:0]           settle;
  logic [BIT_BITS-1:0]  bit_index;
  logic                 at_max;
  logic [BAND_BITS-1:0] band_found;
  logic [FINE_BITS-1:0] fine_found, search, trial, fine_q;
  logic                 finished;
  logic [15:0]          reference;
  logic [1:0]           length;

  logic        count_start, count_done, count_dead;
  logic [15:0] count;
  logic [21:0] scaled, target, eight_n, lock_n;
  logic [12:0] ring_multiple, ring_bound;

  posring_count u_count (
      .clk       (clk),
      .rst_n     (rst_n),
      .clk_pre   (clk_pre),
      .pre_rst_n (pre_rst_n),
      .start     (count_start),
      .length    (length),
      .abort     (abort),
      .done      (count_done),
      .count     (count),
      .dead      (count_dead)
  );

  // every comparison in 4096-cycle units
  always_comb begin
    case (length)
      2'd0:    scaled = {6'd0, count} << 6;
      2'd1:    scaled = {6'd0, count} << 2;
      default: scaled = {6'd0, count};
    endcase
  end

  // 4096 periods hold 512 clk_pre cycles for each ring cycle a period. The next count is on the
  // same band or at most one band step (16%) faster, so the bound is 5/4 of the last count.
  assign ring_multiple = scaled[21:9];
  assign ring_bound    = ring_multiple + (ring_multiple >> 2);

  // fine search target 128N - (N + 1)/3 a 1024-cycle count: e near 100 ps at every N
  assign target  = (22'(n) << 9) - ((22'(n) + 22'd1) / 22'd3 << 2);
  assign eight_n = 22'(n) << 3;
  assign lock_n  = 22'(n) << 7;

  assign trial = search | (FINE_BITS'(1) << bit_index);

  // entries whose bands both exist; P_FINE ends with band_found already set
  logic [ENTRIES-1:0] entry_ok;

  for (genvar index = 0; index < ENTRIES; index++) begin : g_entry
    logic signed [6:0] from_band, to_band;
    assign from_band = entry_source(4'(index), band_found);
    assign to_band   = entry_target(4'(index), band_found);
    assign entry_ok[index] = from_band >= 0 && from_band <= 7'(BAND_TOP) && to_band >= 0 && to_band <= 7'(BAND_TOP);
  end

  // the first usable entry, and the first after the one in hand (ENTRIES when none is left)
  always_comb begin
    first_entry = 4'(ENTRIES);
    after_entry = 4'(ENTRIES);
    for (int index = ENTRIES - 1; index >= 0; index--) begin
      if (entry_ok[index]) first_entry = 4'(index);
      if (entry_ok[index] && 4'(index) > entry) after_entry = 4'(index);
    end
  end

  assign upcoming = (phase == P_FINE) ? first_entry : after_entry;

  // the entries for the band in force, and for the band of the next edge
  logic [1:0][5:0]           up_index, down_index;
  logic [1:0]                up_ok, down_ok;
  logic [1:0][FINE_BITS-1:0] up_entry, down_entry;
  logic [1:0][BAND_BITS-1:0] band_of;

  assign band_of = {band_next, band_now};

  for (genvar i = 0; i < 2; i++) begin : g_hop
    assign up_index[i]   = 6'(band_of[i]) + 6'd2 - 6'(band_found);
    assign down_index[i] = 6'(band_of[i]) + 6'd5 - 6'(band_found);
    assign up_ok[i]      = (up_index[i] < 6'd4) && table_valid[up_index[i][2:0]];
    assign up_entry[i]   = up_ok[i] ? table_code[up_index[i][2:0]] : '0;
    assign down_ok[i]    = (down_index[i] >= 6'd4) && (down_index[i] < 6'(ENTRIES)) &&
                           table_valid[down_index[i][2:0]];
    assign down_entry[i] = down_ok[i] ? table_code[down_index[i][2:0]] : '0;
  end

  assign up_valid        = up_ok[0];
  assign up_code         = up_entry[0];
  assign down_valid      = down_ok[0];
  assign down_code       = down_entry[0];
  assign next_up_valid   = up_ok[1];
  assign next_up_code    = up_entry[1];
  assign next_down_valid = down_ok[1];
  assign next_down_code  = down_entry[1];
  assign fine  = at_max ? fine_max : fine_q;

  always_comb begin
    case (phase)
      P_FAST, P_BAND: stage = 2'd1;
      P_FINE:         stage = 2'd2;
      P_LOCK:         stage = 2'd0;
      default:        stage = 2'd3;
    endcase
    if (step == IDLE) stage = 2'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      phase       <= P_FAST;
      settle      <= '0;
      bit_index   <= '0;
      finished    <= 1'b0;
      at_max      <= 1'b0;
      band        <= '0;
      fine_q      <= '0;
      band_found  <= '0;
      fine_found  <= '0;
      search      <= '0;
      reference   <= '0;
      length      <= '0;
      count_start <= 1'b0;
      done        <= 1'b0;
      fail_fast   <= 1'b0;
      fail_slow   <= 1'b0;
      table_valid <= '0;
      for (int i = 0; i < ENTRIES; i++) table_code[i] <= '0;
      entry       <= '0;
      lock_done   <= 1'b0;
      lock_ok     <= 1'b0;
      last_count  <= '0;
      pace        <= '0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      fail_fast   <= 1'b0;
      fail_slow   <= 1'b0;
      lock_done   <= 1'b0;
      if (count_done) last_count <= count;

      // the ring's speed for the reference monitor, from the calibration's own counts
      if (abort || start)
        pace <= '0;
      else if (count_done && phase != P_LOCK)
        pace <= (ring_bound > 13'd63) ? 6'd63 : ring_bound[5:0];

      if (abort) begin
        step <= IDLE;
      end else begin
        case (step)
          IDLE: begin
            if (start) begin
              // too fast: band 0 at fine 0 above 8N + 1
              phase      <= P_FAST;
              band       <= '0;
              fine_q     <= '0;
              at_max     <= 1'b0;
              length     <= 2'd0;
              table_valid <= '0;
              settle     <= SETTLE;
              step       <= WAIT;
            end else if (lock_count) begin
              phase       <= P_LOCK;
              length      <= 2'd1;
              count_start <= 1'b1;
              step        <= COUNT;
            end
          end

          WAIT: begin
            if (settle == '0) begin
              count_start <= 1'b1;
              step        <= COUNT;
            end else begin
              settle <= settle - 3'd1;
            end
          end

          COUNT: if (count_done) begin
            step   <= WAIT;
            settle <= SETTLE;
            case (phase)
              P_FAST: begin
                if (22'(count) > eight_n + 22'd1) begin
                  fail_fast <= 1'b1;
                  step      <= IDLE;
                end else begin
                  phase  <= P_BAND;
                  at_max <= 1'b1;
                end
              end

              // upward from band 0 at the top fine word: the first band to reach 8N
              P_BAND: begin
                if (22'(count) >= eight_n || (band == BAND_MAX && 22'(count) + 22'd1 >= eight_n)) begin
                  band_found <= band;
                  search     <= '0;
                  bit_index  <= BIT_TOP;
                  finished   <= 1'b0;
                  at_max     <= 1'b0;
                  phase      <= P_FINE;
                  step       <= NEXT;
                end else if (band >= BAND_MAX || count_dead) begin
                  // a ring that does not answer is taken as too slow, and parked at the top band too
                  fail_slow <= 1'b1;
                  band      <= BAND_MAX;
                  step      <= IDLE;
                end else begin
                  band <= band + 1'b1;
                end
              end

              // the largest word that is still slow enough
              P_FINE, P_UP, P_DOWN: begin
                if (scaled <= ((phase == P_FINE) ? target : 22'(reference))) search <= trial;
                if (bit_index == '0) finished <= 1'b1;
                else bit_index <= bit_index - 1'b1;
                step <= NEXT;
              end

              P_UP_REF, P_DOWN_REF: begin
                reference <= count;
                band      <= BAND_BITS'(entry_target(entry, band_found));
                at_max    <= 1'b0;
                search    <= '0;
                bit_index <= BIT_TOP;
                finished  <= 1'b0;
                if (phase == P_UP_REF) phase <= P_UP;
                else                   phase <= P_DOWN;
                step      <= NEXT;
              end

              P_LOCK: begin
                lock_done <= 1'b1;
                lock_ok   <= (22'(count) + 22'd1 >= lock_n) && (22'(count) <= lock_n + 22'd1);
                step      <= IDLE;
              end

              default: step <= IDLE;
            endcase
          end

          NEXT: begin
            if (finished) begin
              if (phase == P_FINE) fine_found <= search;
              if (phase == P_UP || phase == P_DOWN) begin
                table_code[entry[2:0]] <= search;
                table_valid[entry[2:0]] <= 1'b1;
              end
              settle   <= SETTLE;
              length   <= 2'd2;
              finished <= 1'b0;
              // the next entry of the hop table: the source band at its rail, for the reference
              if (upcoming != 4'(ENTRIES)) begin
                entry  <= upcoming;
                if (upcoming < 4'd4) begin
                  phase  <= P_UP_REF;
                  at_max <= 1'b1;
                end else begin
                  phase  <= P_DOWN_REF;
                  at_max <= 1'b0;
                end
                band   <= BAND_BITS'(entry_source(upcoming, band_found));
                fine_q <= '0;
                step   <= WAIT;
              end else begin
                band   <= band_found;
                fine_q <= (phase == P_FINE) ? search : fine_found;
                at_max <= 1'b0;
                done   <= 1'b1;
                step   <= IDLE;
              end
            end else if (trial > fine_max) begin
              if (bit_index == '0) finished <= 1'b1;
              else bit_index <= bit_index - 1'b1;
            end else begin
              fine_q <= trial;
              settle <= SETTLE;
              if (phase == P_FINE) length <= (int'(bit_index) >= FINE_SHORT) ? 2'd0 : 2'd1;
              else length <= (int'(bit_index) >= HOP_SHORT) ? 2'd1 : 2'd2;
              step <= WAIT;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end
  end

endmodule
