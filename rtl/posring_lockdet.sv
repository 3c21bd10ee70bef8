`timescale 1ns / 1ps
module posring_lockdet (
    input  logic clk,                 // clk_ref (gated)
    input  logic rst_n,
    input  logic clear,               // LOCK low, history dropped
    input  logic decide,              // a decision this period
    input  logic late,
    input  logic count_start,         // a lock count opens
    input  logic count_end,           // and its result is in
    input  logic count_ok,            // 128N +- 1
    input  logic fine_ok,             // fine word inside the lock window
    input  logic warm_arm,            // codes restored after a nap
    input  logic warm_ok,             // the restored codes were locked at this N
    input  logic fall,                // rail with no hop
    input  logic [5:0] run_limit,     // longest run of one sign that the limit cycle shows
    input  logic [5:0] probe_span,    // early decisions the probe waits for a late one
    input  logic walking,             // the tracking walk has not handed over yet
    output logic lock,
    output logic probe,               // an early decision now runs beyond run_limit with LOCK high
    output logic alarm                // and still early probe_span decisions later
);

  logic [6:0] recent;                 // decisions since capture, newest in bit 0
  logic       long_run;
  logic [3:0] seen;
  logic [5:0] run;
  logic       last, warm, beyond, alarm_now, captured;
  logic [1:0] lates;
  logic       both;
  logic [7:0] recent_next, valid_next;
  logic [3:0] seen_next;
  logic [6:0] alarm_run;

  assign recent_next = {recent, late};
  assign seen_next   = (seen == 4'd8) ? seen : seen + 4'd1;
  assign valid_next  = 8'((9'd1 << seen_next) - 9'd1);
  assign both        = ((recent_next & valid_next) != 8'd0) &&
                       ((~recent_next & valid_next) != 8'd0);

  // this decision makes a run longer than the limit
  assign beyond = decide && late == last && run >= run_limit;

  // A held ring decides early every period and still counts N, which no count would catch. A
  // ring pinned just early of theta on a dead or reversed encoder step also decides early for
  // tens of decisions while it is locked. So with LOCK high an early run beyond the limit cycle's
  // starts the walk from the early side as a probe, and LOCK falls only if the run goes on for
  // probe_span decisions more: a pinned ring turns late within a few of the walk's steps, a held
  // one must first slip back from the trailing edge. With LOCK low a long run only blocks the
  // cold rule.

  // Both flags are given for an early decision, before the decision is known, because the tracking
  // loop forms its next word for either sign ahead of the decision.
  assign alarm_run = 7'(run_limit) + 7'(probe_span);
  assign probe     = decide && !last && run == run_limit && lock && !clear;
  assign alarm     = decide && !last && 7'(run) == alarm_run && lock && !clear;
  assign alarm_now = alarm && !late;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock     <= 1'b0;
      captured <= 1'b0;
      long_run <= 1'b0;
      recent   <= '0;
      seen     <= '0;
      run      <= '0;
      last     <= 1'b0;
      warm     <= 1'b0;
      lates    <= '0;
    end else if (clear) begin
      lock     <= 1'b0;
      captured <= 1'b0;
      long_run <= 1'b0;
      recent   <= '0;
      seen     <= '0;
      run      <= '0;
      warm     <= 1'b0;
      lates    <= '0;
    end else begin
      // runs of one sign
      if (decide) begin
        run  <= (late == last && run != 6'd0) ? ((run == 6'd63) ? run : run + 6'd1) : 6'd1;
        last <= late;
      end
      if (count_start)
        long_run <= 1'b0;
      else if (beyond)
        long_run <= 1'b1;

      // warm: two late decisions, then both signs within eight
      if (warm_arm) begin
        warm     <= warm_ok;
        captured <= 1'b0;
        lates    <= '0;
        seen     <= '0;
      end else if (decide && !captured) begin
        lates <= late ? lates + 2'd1 : lates;
        if (late && lates == 2'd1) begin
          captured <= 1'b1;
          recent   <= 7'd1;
          seen     <= 4'd1;
        end
      end else if (decide && captured && walking) begin
        // both signs are looked for only after the walk has handed over
        seen <= '0;
      end else if (decide && captured) begin
        recent <= recent_next[6:0];
        seen   <= seen_next;
        if (warm && both) lock <= 1'b1;
      end

      // cold: a lock count of 128N +- 1 with no long run and the fine word in its window. A miss
      // also ends the warm rule, so LOCK comes back only by a right count.
      if (count_end) begin
        if (!count_ok) begin
          lock <= 1'b0;
          warm <= 1'b0;
        end else if (!long_run && fine_ok) begin
          lock <= 1'b1;
        end
      end
      if (fall) lock <= 1'b0;

      // after an alarm LOCK returns only by a right count, as after a miss
      if (alarm_now) begin
        lock <= 1'b0;
        warm <= 1'b0;
      end
    end
  end

endmodule
