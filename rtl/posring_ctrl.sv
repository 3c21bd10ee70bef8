`timescale 1ns / 1ps
module posring_ctrl
  import posring_pkg::*;
(
    input  logic                 clk_ref,    // REFB, never gated here
    input  logic                 clk_pre,    // div8 output, fout/8
    input  logic                 rst_n,
    input  logic                 late,
    input  logic                 standby,
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [7:0]           paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,
    output logic [LINES-1:0]     ctrl,
    output logic                 inj_en,
    output logic                 det_en,
    output logic                 run,
    output logic                 div_rstn,
    output logic                 lock,
    output logic                 cal_fail,
    output logic                 ref_lost,
    output logic [BAND_BITS-1:0] band,
    output logic [FINE_BITS-1:0] fine
);

  localparam logic [7:0] A_CTRL     = 8'h00;
  localparam logic [7:0] A_N        = 8'h04;
  localparam logic [7:0] A_TRACK    = 8'h08;
  localparam logic [7:0] A_LOCKWIN  = 8'h0c;
  localparam logic [7:0] A_OVERRIDE = 8'h10;
  localparam logic [7:0] A_STATUS   = 8'h14;
  localparam logic [7:0] A_COUNT    = 8'h18;
  localparam logic [7:0] A_HOP      = 8'h1c;
  localparam logic [7:0] A_NAP      = 8'h20;

  // early runs: the longest the limit cycle shows
  localparam logic [5:0] RUN_LIMIT  = 6'd12;
  localparam logic [9:0] HOP_SLOW  = 10'd2;

  // 0.2% in the nap is 4 LSB at tt and ss and 5.1 at ff
  localparam logic [3:0] NAP_BOUND = 4'd5;

  // fields that are not at bit 0
  localparam int OVERRIDE_FINE   = 8;
  localparam int OVERRIDE_PRESET = 24;
  localparam int OVERRIDE_LOCKED = 25;
  localparam int LOCKWIN_RUN     = 8;
  localparam int STATUS_BAND     = 8;
  localparam int STATUS_OVR_ERR  = 15;
  localparam int STATUS_FINE     = 16;
  localparam int HOP_UP_VALID    = 15;
  localparam int HOP_DOWN        = 16;
  localparam int HOP_DOWN_VALID  = 31;
  localparam int NAP_SLIP        = 8;
  localparam int NAP_TRIALS      = 16;
  localparam int NAP_TRIM        = 24;
  localparam int NAP_SLIP_WRITE  = 25;

  // reset release on clk_ref
  logic [1:0] rst_sync;
  logic       rst_s_n;

  logic       ready;

  // ready copies the last stage so that pready is not the reset net itself
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync <= 2'b00;
      ready    <= 1'b0;
    end else begin
      rst_sync <= {rst_sync[0], 1'b1};
      ready    <= rst_sync[0];
    end
  end
  assign rst_s_n = rst_sync[1];

  // registers
  logic                 run_bit, sd_bit, freeze_bit, preset_bit, locked_bit;
  logic [4:0]           n_reg;
  logic [BAND_BITS-1:0] override_band;
  logic [FINE_BITS-1:0] override_fine;
  logic [7:0]           margin;
  logic [5:0]           run_limit;
  logic [2:0]           shift_k;
  logic [3:0]           nap_bound;
  logic [6:0]           nap_slip;
  logic [3:0]           nap_trials;
  logic                 slip_write, trim_request_apb, trim_request, trim_pending, trim_busy, trim_last;
  logic                 trim_start, trim_result, trim_cancel, trim_drop, trim_settle, handing;
  logic                 n_err, lost_flag, n_pending, ovr_err, ovr_clamped;
  logic                 wr, rd, n_legal, addr_known;

  logic                 napping, lost_s, status_lock;
  logic [4:0]           seq_state;
  logic [1:0]           cal_stage;
  logic                 lock_q, searching, walking, cal_fail_q;
  logic [15:0]          last_count;
  logic                 up_valid, down_valid, next_up_valid, next_down_valid;
  logic [FINE_BITS-1:0] up_code, down_code, next_up_code, next_down_code;
  logic [3:0]           status_state;

  assign wr         = psel && penable && pwrite && pready;
  assign rd         = psel && !pwrite;
  assign n_legal    = (pwdata[31:5] == '0) && (pwdata[4:0] >= 5'd12) && (pwdata[4:0] <= 5'd24);
  assign addr_known = (paddr <= A_NAP) && (paddr[1:0] == 2'd0);
  // wait states until the reset has been released on clk_ref
  assign pready     = ready;
  assign pslverr    = psel && penable && pready &&
                      (!addr_known || (pwrite && paddr == A_N && !n_legal));

  always_ff @(posedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) begin
      run_bit       <= 1'b0;
      sd_bit        <= 1'b1;
      freeze_bit    <= 1'b0;
      n_reg         <= 5'd24;
      shift_k       <= 3'd1;
      margin        <= 8'd4;
      run_limit     <= RUN_LIMIT;
      nap_bound     <= NAP_BOUND;
      override_band <= '0;
      override_fine <= '0;
      preset_bit    <= 1'b0;
      locked_bit    <= 1'b0;
      n_err         <= 1'b0;
      ovr_err       <= 1'b0;
      lost_flag     <= 1'b0;
      n_pending     <= 1'b0;
    end else begin
      // the sequencer takes a write of N at its next clock edge, after a nap at the latest
      if (!napping) n_pending <= 1'b0;
      if (lost_s) lost_flag <= 1'b1;
      if (ovr_clamped) ovr_err <= 1'b1;
      if (wr) begin
        case (paddr)
          A_CTRL: begin
            run_bit    <= pwdata[0];
            sd_bit     <= pwdata[1];
            freeze_bit <= pwdata[2];
          end
          A_N: begin
            if (n_legal) begin
              n_reg     <= pwdata[4:0];
              n_pending <= 1'b1;
            end else begin
              n_err <= 1'b1;
            end
          end
          A_TRACK: shift_k <= pwdata[2:0];
          A_LOCKWIN: begin
            margin    <= pwdata[7:0];
            run_limit <= pwdata[LOCKWIN_RUN +: 6];
          end
          A_OVERRIDE: begin
            override_band <= pwdata[BAND_BITS-1:0];
            override_fine <= pwdata[OVERRIDE_FINE +: FINE_BITS];
            preset_bit    <= pwdata[OVERRIDE_PRESET];
            locked_bit    <= pwdata[OVERRIDE_LOCKED];
          end
          A_NAP: nap_bound <= pwdata[3:0];
          A_STATUS: begin
            if (pwdata[6]) lost_flag <= lost_s;
            if (pwdata[7]) n_err <= 1'b0;
            if (pwdata[STATUS_OVR_ERR]) ovr_err <= ovr_clamped;
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    prdata = '0;
    if (rd) begin
      case (paddr)
        A_CTRL:     prdata[2:0] = {freeze_bit, sd_bit, run_bit};
        A_N:        prdata[4:0] = n_reg;
        A_TRACK:    prdata[2:0] = shift_k;
        A_LOCKWIN: begin
          prdata[7:0]              = margin;
          prdata[LOCKWIN_RUN +: 6] = run_limit;
        end
        A_OVERRIDE: begin
          prdata[BAND_BITS-1:0]             = override_band;
          prdata[OVERRIDE_FINE +: FINE_BITS] = override_fine;
          prdata[OVERRIDE_PRESET]           = preset_bit;
          prdata[OVERRIDE_LOCKED]           = locked_bit;
        end
        A_STATUS: begin
          prdata[7:0]                      = {n_err, lost_flag, cal_fail, status_lock, status_state};
          prdata[STATUS_BAND +: BAND_BITS] = band;
          prdata[STATUS_OVR_ERR]           = ovr_err;
          prdata[STATUS_FINE +: FINE_BITS] = fine;
        end
        A_COUNT:    prdata[15:0] = last_count;
        A_HOP: begin
          prdata[FINE_BITS-1:0]         = up_code;
          prdata[HOP_UP_VALID]          = up_valid;
          prdata[HOP_DOWN +: FINE_BITS] = down_code;
          prdata[HOP_DOWN_VALID]        = down_valid;
        end
        A_NAP: begin
          prdata[3:0]             = nap_bound;
          prdata[NAP_SLIP +: 7]   = nap_slip;
          prdata[NAP_TRIALS +: 4] = nap_trials;
          prdata[NAP_TRIM]        = trim_pending || trim_busy;
        end
        default: ;
      endcase
    end
  end

  // standby and the clock gate
  logic stop_run, stop_all, clock_on, hold, wake, gclk;

  posring_standby u_standby (
      .clk      (clk_ref),
      .rst_n    (rst_s_n),
      .standby  (standby),
      .stop_run (stop_run),
      .stop_all (stop_all),
      .clock_on (clock_on),
      .hold     (hold),
      .wake     (wake),
      .napping  (napping)
  );

  posring_cg u_cg (
      .clk  (clk_ref),
      .en   (clock_on),
      .gclk (gclk)
  );

  // decision, captured on the falling edge
  logic late_q;

  always_ff @(negedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) late_q <= 1'b0;
    else          late_q <= late;
  end

  // reference monitor crossing: a 2-bit Gray count on each edge of clk_ref
  logic [1:0] gray_rise, gray_fall;
  logic       lost_pre;
  logic [1:0] lost_sync;

  always_ff @(posedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) begin
      gray_rise <= '0;
      lost_sync <= '0;
    end else begin
      gray_rise <= {gray_rise[0], ~gray_rise[1]};
      lost_sync <= {lost_sync[0], lost_pre};
    end
  end

  always_ff @(negedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) gray_fall <= '0;
    else          gray_fall <= {gray_fall[0], ~gray_fall[1]};
  end

  assign lost_s = lost_sync[1];

  // clk_pre reset: asserted with the divider's reset, released on clk_pre
  logic       pre_arm_n, pre_rst_n;
  logic [1:0] pre_sync;

  assign pre_arm_n = rst_s_n & div_rstn;

  always_ff @(posedge clk_pre or negedge pre_arm_n) begin
    if (!pre_arm_n) pre_sync <= 2'b00;
    else            pre_sync <= {pre_sync[0], 1'b1};
  end
  assign pre_rst_n = pre_sync[1];

  // the calibration starts at band 0 on its slowest word, so a pace of 0 before its first count
  // only makes the flag later
  logic [5:0] cal_pace;
  logic       calibrating;

  assign calibrating = (seq_state >= 5'd1 && seq_state <= 5'd4);

  posring_refmon u_refmon (
      .clk_ref     (clk_ref),
      .rst_n       (rst_s_n),
      .clk_pre     (clk_pre),
      .pre_rst_n   (pre_rst_n),
      .ref_gray    ({gray_fall, gray_rise}),
      .n           (n_reg),
      .calibrating (calibrating),
      .pace        (cal_pace),
      .lost        (lost_pre)
  );

  // sequencer, calibration, tracking, lock
  logic                 cal_start, cal_abort, lock_count, cal_done, fail_fast, fail_slow;
  logic [BAND_BITS-1:0] cal_band, seq_band, band_d, code_band;
  logic [FINE_BITS-1:0] cal_fine, load_fine, fine_d, fine_q, fine_max, fine_max_q, fine_max_code;
  logic [1:0][FINE_BITS-1:0] fine_next;
  logic [1:0][FRAC_BITS-1:0] frac_next;
  logic                 lock_done, lock_ok;
  logic                 load, load_override, load_half, load_search, nap_exit, step, rail_lo, rail_hi;
  logic                 restart_word, restart_end, lines_direct, nap_bias;
  logic                 lock_clear, count_used, decide, warm_arm, warm_ok, fall;
  logic                 use_cal, div_req, run_req, inj_req, det_req;
  logic                 fine_ok, near_lo, near_hi, probe, alarm, walk_probe, walk_alarm;
  logic [FINE_BITS-1:0] hop_up, hop_down;
  logic                 hop_up_valid, hop_down_valid;
  logic [2:0]           walk_back;
  logic                 walk_half;
  logic [5:0]           probe_span;
  logic [1:0]           land_wait;

  posring_seq u_seq (
      .clk           (gclk),
      .rst_n         (rst_s_n),
      .run_bit       (run_bit),
      .preset        (preset_bit),
      .freeze        (freeze_bit),
      .override_band (override_band),
      .override_fine (override_fine),
      .n_write       (n_pending),
      .lost          (lost_s),
      .hold          (hold),
      .wake          (wake),
      .cal_start     (cal_start),
      .cal_abort     (cal_abort),
      .lock_count    (lock_count),
      .cal_done      (cal_done),
      .cal_fail_fast (fail_fast),
      .cal_fail_slow (fail_slow),
      .cal_band      (cal_band),
      .cal_fine      (cal_fine),
      .up_valid      (hop_up_valid),
      .up_code       (hop_up),
      .down_valid    (hop_down_valid),
      .down_code     (hop_down),
      .lock_done     (lock_done),
      .lock_ok       (lock_ok),
      .load          (load),
      .load_override (load_override),
      .load_fine     (load_fine),
      .load_half     (load_half),
      .load_search   (load_search),
      .nap_exit      (nap_exit),
      .nap_bias      (nap_bias),
      .restart_word  (restart_word),
      .restart_end   (restart_end),
      .trim_pending  (trim_pending),
      .trim_last     (trim_last),
      .trim_request  (trim_request),
      .trim_start    (trim_start),
      .trim_result   (trim_result),
      .trim_cancel   (trim_cancel),
      .trim_drop     (trim_drop),
      .trim_settle   (trim_settle),
      .step          (step),
      .rail_lo       (rail_lo),
      .rail_hi       (rail_hi),
      .near_lo       (near_lo),
      .near_hi       (near_hi),
      .lock_clear    (lock_clear),
      .count_used    (count_used),
      .decide        (decide),
      .warm_arm      (warm_arm),
      .warm_ok       (warm_ok),
      .fall          (fall),
      .lock          (lock_q),
      .use_cal       (use_cal),
      .band_d        (band_d),
      .band          (seq_band),
      .div_req       (div_req),
      .run_req       (run_req),
      .inj_req       (inj_req),
      .det_req       (det_req),
      .cal_fail      (cal_fail_q),
      .state         (seq_state)
  );

  posring_bandcal u_bandcal (
      .clk        (gclk),
      .rst_n      (rst_s_n),
      .clk_pre    (clk_pre),
      .pre_rst_n  (pre_rst_n),
      .n          (n_reg),
      .start      (cal_start),
      .abort      (cal_abort),
      .fine_max   (fine_max),
      .lock_count (lock_count),
      .band_now   (seq_band),
      .band_next  (band_d),
      .done       (cal_done),
      .fail_fast  (fail_fast),
      .fail_slow  (fail_slow),
      .band       (cal_band),
      .fine       (cal_fine),
      .up_valid   (up_valid),
      .up_code    (up_code),
      .down_valid (down_valid),
      .down_code  (down_code),
      .next_up_valid   (next_up_valid),
      .next_up_code    (next_up_code),
      .next_down_valid (next_down_valid),
      .next_down_code  (next_down_code),
      .lock_done  (lock_done),
      .lock_ok    (lock_ok),
      .last_count (last_count),
      .pace       (cal_pace),
      .stage      (cal_stage)
  );

  posring_track u_track (
      .clk         (gclk),
      .rst_n       (rst_s_n),
      .load        (load),
      .load_fine   (load_fine),
      .load_half   (load_half),
      .load_search (load_search),
      .load_locked (load_override && locked_bit),
      .land_wait   (land_wait),
      .nap_exit    (nap_exit),
      .nap_bias    (nap_bias),
      .nap_bound   (nap_bound),
      .probe       (walk_probe),
      .alarm       (walk_alarm),
      .walk_back   (walk_back),
      .walk_half   (walk_half),
      .restart     (restart_word),
      .restore     (restart_end),
      .slip        (nap_slip),
      .step        (step),
      .late        (late_q),
      .shift_k     (shift_k),
      .fine_max    (fine_max_q),
      .load_max    (fine_max_code),
      .fine_next   (fine_next),
      .frac_next   (frac_next),
      .fine_d      (fine_d),
      .fine_q      (fine_q),
      .rail_lo     (rail_lo),
      .rail_hi     (rail_hi),
      .searching   (searching),
      .walking     (walking),
      .direct      (lines_direct),
      .handing     (handing)
  );

  assign slip_write       = wr && paddr == A_NAP && pwdata[NAP_SLIP_WRITE];
  assign trim_request_apb = wr && paddr == A_NAP && pwdata[NAP_TRIM];

  posring_trim u_trim (
      .clk        (gclk),
      .rst_n      (rst_s_n),
      .n          (n_reg),
      .request    (trim_request || trim_request_apb),
      .cancel     (trim_cancel),
      .drop       (trim_drop),
      .start      (trim_start),
      .result     (trim_result),
      .late       (late_q),
      .write      (slip_write),
      .write_slip (pwdata[NAP_SLIP +: 7]),
      .slip       (nap_slip),
      .pending    (trim_pending),
      .busy       (trim_busy),
      .last       (trim_last),
      .trials     (nap_trials)
  );

  // an override above the top band or its band's rail is loaded clamped, and flagged
  assign ovr_clamped = load_override && (override_band > BAND_MAX || override_fine > fine_max);

  assign fine_ok = (fine_q >= FINE_BITS'(margin)) &&
                   ((FINE_BITS + 1)'(fine_q) + (FINE_BITS + 1)'(margin) <= (FINE_BITS + 1)'(fine_max));

  // Hops are taken MARGIN inside the rails, so a tracking word stays inside the lock window. The
  // landing is HOP_SLOW LSB slow of the neighbour's code for that word. The flags are registered
  // as the rails are, from the next word and its band's rail.
  always_ff @(posedge gclk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      near_lo <= 1'b1;
      near_hi <= 1'b0;
    end else begin
      near_lo <= (10'(fine_d) <= 10'(margin));
      near_hi <= (10'(fine_d) + 10'(margin) >= 10'(fine_max));
    end
  end

  function automatic logic [FINE_BITS-1:0] land_up(input logic [FINE_BITS-1:0] code, input logic [7:0] window);
    return (10'(code) < 10'(window) + HOP_SLOW) ? '0 : FINE_BITS'(10'(code) - 10'(window) - HOP_SLOW);
  endfunction

  function automatic logic [FINE_BITS-1:0] land_down(input logic [FINE_BITS-1:0] code, input logic [7:0] window);
    logic [9:0] land;
    land = 10'(code) + 10'(window) - HOP_SLOW;
    return (10'(code) + 10'(window) < HOP_SLOW) ? '0 : (land > 10'd511) ? '1 : land[FINE_BITS-1:0];
  endfunction

  // The landings are registered for the band of the next edge, from MARGIN as the next edge leaves
  // it, so they always equal those of the band in force: through the table and the margin they
  // held the whole-period path into the banks 3 ns longer at ss_100C_1v60. The table itself
  // changes only in calibration, when no hop is taken.
  logic [7:0] margin_next;

  assign margin_next = (wr && paddr == A_LOCKWIN) ? pwdata[7:0] : margin;

  always_ff @(posedge gclk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      hop_up         <= land_up('0, 8'd4);
      hop_down       <= land_down('0, 8'd4);
      hop_up_valid   <= 1'b0;
      hop_down_valid <= 1'b0;
    end else begin
      hop_up         <= land_up(next_up_code, margin_next);
      hop_down       <= land_down(next_down_code, margin_next);
      hop_up_valid   <= next_up_valid;
      hop_down_valid <= next_down_valid;
    end
  end

  // The walk overshoots by its loop delay, one period of handshake at N = 24 and two at N = 12, so
  // below N = 18 it steps half an LSB. The step back is that overshoot plus one LSB.
  assign walk_half  = (n_reg < 5'd18);
  assign walk_back  = 3'd2;

  // a hop's lines are in force for a whole period from the third decision after it, the fourth
  // below N = 18
  assign land_wait  = (n_reg < 5'd18) ? 2'd3 : 2'd2;

  // A pinned ring turns late within three steps of the probe over words of the same lines, the
  // loop delay and one step more, so the probe waits 7 decisions, 8 below N = 18. A held ring at ss
  // took 9, so a longer span kept LOCK through its whole hold.
  assign probe_span = (n_reg < 5'd18) ? 6'd8 : 6'd7;
  assign walk_probe = probe && step;
  assign walk_alarm = alarm && step;

  posring_lockdet u_lockdet (
      .clk         (gclk),
      .rst_n       (rst_s_n),
      .clear       (lock_clear),
      .decide      (decide),
      .late        (late_q),
      .count_start (lock_done),
      .count_end   (count_used),
      .count_ok    (lock_ok),
      .fine_ok     (fine_ok),
      .warm_arm    (warm_arm),
      .warm_ok     (warm_ok),
      .fall        (fall),
      .run_limit   (run_limit),
      .probe_span  (probe_span),
      // after the trials LOCK waits for the hand-over, so that no locked period starts off the balance
      .walking     (walking || (handing && trim_settle)),
      .lock        (lock_q),
      .probe       (probe),
      .alarm       (alarm)
  );

  // codes: the calibration's while it runs, else the next band and fine word
  assign code_band = use_cal ? cal_band : band_d;

  posring_rail u_rail (
      .clk           (gclk),
      .rst_n         (rst_s_n),
      .band_code     (code_band),
      .band_next     (band_d),
      .lookup        (load || use_cal),
      .fine_max      (fine_max),
      .fine_max_q    (fine_max_q),
      .fine_max_code (fine_max_code)
  );

  // the lines of w and w + 1 after an early (0) and a late (1) decision, the decision selecting
  logic [1:0][LINES-1:0] next_lo, next_hi;
  logic [LINES-1:0]      word_lo, word_hi;
  logic [FRAC_BITS-1:0]  frac;

  // w + 1 is encoded by an encoder of its own from w, and at the rail, where w + 1 is w, the lines
  // of w are taken. An incrementer and the rail's compare ahead of the encoder cost 3.8 ns at
  // ss_100C_1v60 on the whole-period path into the banks.
  for (genvar h = 0; h < 2; h++) begin : g_word
    logic [FINE_BITS-1:0] code_fine;
    logic [LINES-1:0]     above;
    logic                 at_rail;

    assign code_fine = use_cal ? cal_fine : fine_next[h];
    assign at_rail   = (code_fine >= fine_max);

    posring_enc u_enc_lo (
        .band (code_band),
        .fine (code_fine),
        .ctrl (next_lo[h])
    );

    posring_enc #(.NEXT(1'b1)) u_enc_hi (
        .band (code_band),
        .fine (code_fine),
        .ctrl (above)
    );

    assign next_hi[h] = at_rail ? next_lo[h] : above;
  end

  // the fraction means nothing while a search steps by more than one unit, so the lines then
  // carry w alone
  logic [1:0][FRAC_BITS-1:0] next_frac;

  assign next_frac[0] = {FRAC_BITS{sd_bit && !use_cal && !searching}} & frac_next[0];
  assign next_frac[1] = {FRAC_BITS{sd_bit && !use_cal && !searching}} & frac_next[1];

  // The selection is a module of its own, kept in synthesis. Flattened with the encoders, synthesis
  // merged the two candidates and put the decision back at the head of the path through them,
  // about 14 ns too long at ss_100C_1v60.
  (* keep_hierarchy *)
  posring_pick u_pick (
      .late      (late_q),
      .next_lo   (next_lo),
      .next_hi   (next_hi),
      .next_frac (next_frac),
      .word_lo   (word_lo),
      .word_hi   (word_hi),
      .frac      (frac)
  );

  posring_lines u_lines (
      .clk       (gclk),
      .rst_n     (rst_s_n),
      .word_lo   (word_lo),
      .word_hi   (word_hi),
      .frac      (frac),
      .restart   (restart_word),
      .direct    (lines_direct),
      .clk_pre   (clk_pre),
      .pre_rst_n (pre_rst_n),
      .freeze    (lost_pre),
      .ctrl      (ctrl)
  );

  // enables launched on the falling edge, half a period from any injection pulse
  logic run_q, inj_q, det_q;

  always_ff @(negedge clk_ref or negedge rst_s_n) begin
    if (!rst_s_n) begin
      div_rstn <= 1'b0;
      run_q    <= 1'b0;
      inj_q    <= 1'b0;
      det_q    <= 1'b0;
    end else begin
      div_rstn <= div_req && !stop_all;
      run_q    <= run_req && !stop_run;
      inj_q    <= inj_req && !stop_all;
      det_q    <= det_req && !stop_all;
    end
  end

  // a lost reference stops injection and detection without waiting for clk_ref
  assign run      = run_q;
  assign inj_en   = inj_q && !lost_pre;
  assign det_en   = det_q && !lost_pre;
  // LOCK waits for the restart word's trim, whose trial naps stop the ring
  assign lock     = lock_q && !lost_pre && !n_pending && !trim_pending && !trim_busy;
  // STATUS reads the loss through its synchroniser, as the APB master reads on clk_ref
  assign status_lock = lock_q && !lost_s && !n_pending && !trim_pending && !trim_busy;
  assign cal_fail = cal_fail_q;
  // the flag is taken on clk_ref, which has stopped, so the monitor's own output raises REF_LOST on
  // the loss itself and the flag holds it from the reference's return
  assign ref_lost = lost_flag || lost_pre;
  assign band     = use_cal ? cal_band : seq_band;
  assign fine     = use_cal ? cal_fine : fine_q;

  always_comb begin
    if (napping)                       status_state = 4'd6;
    else if (trim_busy)                status_state = 4'd11;
    else if (seq_state == 5'd17)       status_state = 4'd7;
    else if (seq_state == 5'd4)        status_state = {2'b00, cal_stage};
    else if (seq_state == 5'd7)        status_state = lock_q ? 4'd5 : (searching ? 4'd10 : 4'd4);
    else if (seq_state == 5'd0)        status_state = 4'd0;
    else if (seq_state >= 5'd14)       status_state = 4'd9;
    else                               status_state = 4'd8;
  end

endmodule
