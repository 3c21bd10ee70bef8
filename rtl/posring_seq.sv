`timescale 1ns / 1ps
module posring_seq
  import posring_pkg::*;
(
    input  logic                 clk,             // clk_ref (gated)
    input  logic                 rst_n,
    input  logic                 run_bit,
    input  logic                 preset,
    input  logic                 freeze,
    input  logic [BAND_BITS-1:0] override_band,
    input  logic [FINE_BITS-1:0] override_fine,
    input  logic                 n_write,
    input  logic                 lost,            // reference lost, on clk_ref
    input  logic                 hold,            // standby entry under way
    input  logic                 wake,            // first edge after a nap

    // calibration and counts
    output logic                 cal_start,
    output logic                 cal_abort,
    output logic                 lock_count,
    input  logic                 cal_done,
    input  logic                 cal_fail_fast,
    input  logic                 cal_fail_slow,
    input  logic [BAND_BITS-1:0] cal_band,
    input  logic [FINE_BITS-1:0] cal_fine,
    input  logic                 up_valid,
    input  logic [FINE_BITS-1:0] up_code,
    input  logic                 down_valid,
    input  logic [FINE_BITS-1:0] down_code,
    input  logic                 lock_done,
    input  logic                 lock_ok,

    // tracking
    output logic                 load,
    output logic                 load_override,   // the load is of the override codes
    output logic [FINE_BITS-1:0] load_fine,
    output logic                 load_half,
    output logic                 load_search,
    output logic                 nap_exit,        // a warm restart after a nap
    output logic                 nap_bias,        // and its word steps slow by the nap bound
    output logic                 restart_word,    // the lines of the ring's first free period
    output logic                 restart_end,     // and the retained word back from the first injection

    // the restart word's trim by trial naps
    input  logic                 trim_pending,
    input  logic                 trim_last,
    output logic                 trim_request,
    output logic                 trim_start,
    output logic                 trim_result,
    output logic                 trim_cancel,
    output logic                 trim_drop,
    output logic                 trim_settle,     // the relock after the trials: LOCK after the hand-over
    output logic                 step,
    input  logic                 rail_lo,
    input  logic                 rail_hi,
    input  logic                 near_lo,         // within the lock window's margin of a rail
    input  logic                 near_hi,

    // lock detector
    output logic  lock_clear,
    output logic  count_used,
    output logic  decide,
    output logic  warm_arm,
    output logic  warm_ok,
    output logic  fall,
    input  logic  lock,

    // codes and enables
    output logic                 use_cal,
    output logic [BAND_BITS-1:0] band_d,
    output logic [BAND_BITS-1:0] band,
    output logic                 div_req,
    output logic                 run_req,
    output logic                 inj_req,
    output logic                 det_req,
    output logic                 cal_fail,
    output logic [4:0]           state
);

  typedef enum logic [4:0] {
    IDLE, C_LOAD, C_DIV, C_RUN, CAL, T_START, T_CAP, TRACK,
    P_DIV, P_RUN, P_CAP, W_DIV, W_RUN, W_CAP,
    STOP1, STOP2, STOP3, FAIL
  } state_t;

  typedef enum logic [1:0] {NEXT_IDLE, NEXT_WARM, NEXT_FAIL, NEXT_TRIAL} next_t;

  state_t     state_q, state_d;
  next_t      after_q, after_d;
  logic       table_q, table_d;
  logic       locked_n_q, locked_n_d;
  logic       stop_inj_q, stop_inj_d;
  logic       fail_q, fail_d;
  logic       lost_q;
  logic       first_q, first_d;
  logic [1:0] misses_q, misses_d;
  logic [1:0] tries_q, tries_d;
  logic       trial_q, trial_d, first_trial_q, first_trial_d, final_q, final_d, settle_q, settle_d;
  logic       lost_rise, stopping, running, restart, missed, wake_walk;

  function automatic state_t resume(input next_t after);
    case (after)
      NEXT_FAIL: return FAIL;
      NEXT_WARM, NEXT_TRIAL: return W_DIV;
      default:   return IDLE;
    endcase
  endfunction

  // The wake's next state, W_DIV for a walk, from registers alone: the tracking loop's next state
  // reads nap_exit, and through state_d it waited for the hop and rail tests of the whole period.
  assign wake_walk = hold ? (state_q == W_DIV) :
                     stopping ? (after_q == NEXT_WARM || after_q == NEXT_TRIAL) :
                     (state_q == TRACK || state_q == W_DIV || state_q == W_RUN || state_q == W_CAP ||
                      state_q == T_CAP || state_q == P_CAP) && (locked_n_q || preset);

  assign lost_rise = lost && !lost_q;
  assign stopping  = (state_q == STOP1) || (state_q == STOP2) || (state_q == STOP3);
  assign running   = !stopping && (state_q != IDLE) && (state_q != FAIL);
  assign missed    = lock_done && !first_q && !lock_ok;
  assign state     = state_q;
  assign cal_fail  = fail_q;

  always_comb begin
    state_d     = state_q;
    after_d     = after_q;
    band_d      = band;
    table_d     = table_q;
    locked_n_d  = (locked_n_q || lock) && !missed;
    stop_inj_d  = stop_inj_q;
    fail_d      = fail_q;
    misses_d    = misses_q;
    tries_d     = lock ? 2'd0 : tries_q;
    first_d     = first_q && !lock_done;
    trial_d     = trial_q;
    first_trial_d = first_trial_q && !(state_q == STOP3);
    final_d     = final_q && !(state_q == STOP3);
    settle_d    = (settle_q || (state_q == STOP3 && final_q)) && !lock;
    trim_request = 1'b0;
    trim_start   = 1'b0;
    trim_result  = 1'b0;
    trim_cancel  = 1'b0;
    cal_start   = 1'b0;
    cal_abort   = 1'b0;
    load        = 1'b0;
    load_override = 1'b0;
    load_fine   = '0;
    load_half   = 1'b0;
    load_search = 1'b0;
    lock_clear  = 1'b0;
    warm_arm    = 1'b0;
    warm_ok     = 1'b0;
    fall        = 1'b0;
    restart     = 1'b0;

    // a nap, a stop, a new N or a lost reference ends the trial naps; after a nap or a lost
    // reference they run again at the next LOCK
    if (trial_q && (hold || n_write || (lost_rise && running) || (!run_bit && running))) begin
      trim_cancel = 1'b1;
      trial_d     = 1'b0;
    end

    if (hold) begin
      // standby entry: nothing moves, LOCK falls
      lock_clear = 1'b1;
    end else if (wake) begin
      // the ring was stopped and the divider reset during the nap; open counts are dropped
      cal_abort = 1'b1;
      if (stopping)
        state_d = resume(after_q);
      else if ((state_q == TRACK || state_q == W_DIV || state_q == W_RUN || state_q == W_CAP ||
                state_q == T_CAP || state_q == P_CAP) && (locked_n_q || preset))
        state_d = W_DIV;
      else if (state_q != FAIL)
        state_d = IDLE;
    end else if (n_write) begin
      lock_clear = 1'b1;
      cal_abort  = 1'b1;
      locked_n_d = 1'b0;
      fail_d     = 1'b0;
      tries_d    = 2'd0;
      if (running) begin
        state_d = STOP1;
        after_d = NEXT_IDLE;
      end else if (state_q == FAIL) begin
        state_d = IDLE;
      end
    end else if (lost_rise && running) begin
      lock_clear = 1'b1;
      cal_abort  = 1'b1;
      state_d    = STOP1;
      after_d    = NEXT_IDLE;
      if (state_q == TRACK && (locked_n_q || preset)) after_d = NEXT_WARM;
    end else if (!run_bit && running) begin
      lock_clear = 1'b1;
      cal_abort  = 1'b1;
      state_d    = STOP1;
      after_d    = NEXT_IDLE;
    end else begin
      case (state_q)
        // with PRESET the override codes are loaded while the ring waits
        IDLE: begin
          if (preset) begin
            band_d     = (override_band > BAND_MAX) ? BAND_MAX : override_band;
            load       = 1'b1;
            load_override = 1'b1;
            load_fine  = override_fine;
            load_half  = 1'b1;
            table_d    = 1'b0;
            locked_n_d = 1'b0;
          end
          if (run_bit && !fail_q) begin
            if (preset) state_d = P_DIV;
            else        state_d = C_LOAD;
          end
        end

        // cold start: band 0, fine 0, then the calibration with injection off
        C_LOAD: begin
          trim_request = 1'b1;
          band_d      = '0;
          load        = 1'b1;
          locked_n_d  = 1'b0;
          table_d     = 1'b0;
          lock_clear  = 1'b1;
          cal_abort   = 1'b1;
          state_d     = C_DIV;
        end
        C_DIV: state_d = C_RUN;
        C_RUN: begin
          cal_start = 1'b1;
          state_d   = CAL;
        end
        CAL: begin
          // park at the failed search's codes (band 0 and fine 0 too fast, the top band at its
          // rail too slow)
          if (cal_fail_fast || cal_fail_slow) begin
            band_d    = cal_band;
            load      = 1'b1;
            load_fine = cal_fine;
            fail_d    = 1'b1;
            state_d   = STOP1;
            after_d   = NEXT_FAIL;
          end else if (cal_done) begin
            band_d    = cal_band;
            load      = 1'b1;
            load_fine = cal_fine;
            table_d   = 1'b1;
            misses_d  = 2'd0;
            state_d   = T_START;
          end
        end
        T_START: state_d = T_CAP;
        T_CAP: begin
          lock_clear = 1'b1;
          state_d    = TRACK;
        end

        // preset: tracking from the override codes
        P_DIV: state_d = P_RUN;
        P_RUN: state_d = P_CAP;
        P_CAP: begin
          warm_arm    = 1'b1;
          warm_ok     = 1'b1;
          state_d     = TRACK;
        end

        // warm restart: codes kept, search from capture
        W_DIV: state_d = W_RUN;
        W_RUN: state_d = W_CAP;
        W_CAP: begin
          warm_arm    = 1'b1;
          warm_ok     = locked_n_q;
          state_d     = TRACK;
        end

        // A trial nap stops and restarts the ring as a nap does, and its first injected decision
        // steps the trim. Decisions are not applied meanwhile, so the word stays retained.
        TRACK: if (trial_q) begin
          trim_result = 1'b1;
          lock_clear  = 1'b1;
          cal_abort   = 1'b1;
          state_d     = STOP1;
          after_d     = NEXT_TRIAL;
          trial_d     = !trim_last;
          final_d     = trim_last;
          if (trim_last) after_d = NEXT_WARM;
        end else if (trim_pending && lock) begin
          trim_start  = 1'b1;
          trial_d     = 1'b1;
          first_trial_d = 1'b1;
          lock_clear  = 1'b1;
          cal_abort   = 1'b1;
          state_d     = STOP1;
          after_d     = NEXT_TRIAL;
        end else begin
          // in preset mode a miss only drops LOCK, because a restart would load the same codes
          if (missed && !preset) begin
            if (lock || misses_q == 2'd3) restart = 1'b1;
            else misses_d = misses_q + 2'd1;
          end
          if (near_hi && table_q && up_valid && band < BAND_MAX) begin
            band_d      = band + 1'b1;
            load        = 1'b1;
            load_fine   = up_code;
            load_search = 1'b1;
            cal_abort   = 1'b1;
            first_d     = 1'b1;
          end else if (near_lo && table_q && down_valid && band != '0) begin
            band_d      = band - 1'b1;
            load        = 1'b1;
            load_fine   = down_code;
            load_search = 1'b1;
            cal_abort   = 1'b1;
            first_d     = 1'b1;
          end else if (rail_hi || rail_lo) begin
            fall = 1'b1;
            if (!preset) restart = 1'b1;
          end
          if (restart) begin
            lock_clear = 1'b1;
            cal_abort  = 1'b1;
            state_d    = STOP1;
            after_d    = NEXT_IDLE;
            if (tries_q == 2'd3) after_d = NEXT_FAIL;
            fail_d     = (tries_q == 2'd3);
            tries_d    = tries_q + 2'd1;
          end
        end

        // RUN falls first; injection stays as it was until EN has followed
        STOP1: state_d = STOP2;
        STOP2: state_d = STOP3;
        STOP3: state_d = resume(after_q);

        FAIL: state_d = FAIL;
        default: state_d = IDLE;
      endcase
    end
    if (state_d == STOP1 && state_q != STOP1) stop_inj_d = inj_req;

    if (state_d == STOP1 || hold || n_write) settle_d = 1'b0;

    // a stop, a failure or a new N drops the request, and the next cold start makes it again
    trim_drop = n_write ||
                (state_d == STOP1 && state_q != STOP1 && (after_d == NEXT_IDLE || after_d == NEXT_FAIL));
    // Every warm restart walks from the slow side, and the one after the trials is retained
    // already. The first trial takes its bias once the ring has stopped, so that the lines, then
    // driven from clk_ref, do not move while the prescaler side drives them.
    nap_exit = (wake && wake_walk) ||
               (state_q == STOP3 && !wake && (after_q == NEXT_WARM || (after_q == NEXT_TRIAL && first_trial_q)));
    nap_bias = nap_exit && !(state_q == STOP3 && final_q);

    // the first count in TRACK spans the capture (or a hop's landing): its result is not used
    if (state_d == TRACK && state_q != TRACK) first_d = 1'b1;
  end

  // enables decoded from the next state
  logic div_d, run_d, inj_d;
  always_comb begin
    div_d = 1'b0;
    run_d = 1'b0;
    inj_d = 1'b0;
    case (state_d)
      C_DIV, P_DIV, W_DIV, STOP1, STOP2: div_d = 1'b1;
      C_RUN, CAL:                        begin div_d = 1'b1; run_d = 1'b1; end
      T_START, T_CAP, TRACK, P_RUN, P_CAP, W_RUN, W_CAP:
                                         begin div_d = 1'b1; run_d = 1'b1; inj_d = 1'b1; end
      default: ;
    endcase
    if (state_d == STOP1 || state_d == STOP2) inj_d = stop_inj_d;
  end

  assign use_cal      = (state_q == CAL);
  assign restart_word = (state_q == W_RUN);
  assign restart_end  = (state_q == W_CAP);
  assign count_used   = lock_done && !first_q;
  assign decide  = (state_q == TRACK) && !hold && !wake;
  assign step    = decide && !freeze && !trial_q;

  // a lock count runs whenever the loop tracks; it is started again at each result
  assign lock_count = (state_q == TRACK) && !hold && !wake;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= IDLE;
      after_q     <= NEXT_IDLE;
      band        <= '0;
      table_q     <= 1'b0;
      locked_n_q  <= 1'b0;
      stop_inj_q  <= 1'b0;
      fail_q      <= 1'b0;
      lost_q      <= 1'b0;
      first_q     <= 1'b0;
      misses_q    <= '0;
      tries_q     <= '0;
      trial_q     <= 1'b0;
      first_trial_q <= 1'b0;
      final_q     <= 1'b0;
      settle_q    <= 1'b0;
      div_req     <= 1'b0;
      run_req     <= 1'b0;
      inj_req     <= 1'b0;
    end else begin
      state_q     <= state_d;
      after_q     <= after_d;
      band        <= band_d;
      table_q     <= table_d;
      locked_n_q  <= locked_n_d;
      stop_inj_q  <= stop_inj_d;
      fail_q      <= fail_d;
      lost_q      <= lost;
      first_q     <= first_d;
      misses_q    <= misses_d;
      tries_q     <= tries_d;
      trial_q     <= trial_d;
      first_trial_q <= first_trial_d;
      final_q     <= final_d;
      settle_q    <= settle_d;
      div_req     <= div_d;
      run_req     <= run_d;
      inj_req     <= inj_d;
    end
  end

  assign det_req     = inj_req;
  assign trim_settle = settle_q;

endmodule
