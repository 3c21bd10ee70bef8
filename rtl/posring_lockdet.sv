`timescale 1ns / 1ps
// posring_lockdet: the lock detector for tracking from preset codes (the warm lock).
//
// It looks at the decisions that the tracking loop counts, one a reference period while en is
// high. The rule:
//   capture  at least two late decisions since en rose;
//   window   the last 8 decisions since en rose hold both signs (8 decisions seen, not all equal);
//   run      the length of the present run of equal decisions;
//   LOCK rises at an edge where capture and window hold and the fine word is off both rails;
//   LOCK falls at an edge where the run is longer than 16 decisions or the fine word is on a
//   rail, and whenever en is low (en low also clears capture, window and run).
// Between these, LOCK holds. `rail` is the fine word in force at this edge (posring_track).
// One turn of sign is enough to raise LOCK (the window then holds both signs): it marks the loop
// reaching the detector's threshold; a frequency error that remains shows as a run that drops
// LOCK again 17 decisions later.
// The cold-start rule (a 1024-cycle count of 128N +- 1, runs of at most 8) comes with the band
// search in the next issue.
module posring_lockdet (
    input  logic clk,      // clk_ref (rising edge)
    input  logic rst_n,    // asynchronous, active low
    input  logic en,       // decisions are counted (tracking on)
    input  logic late,     // this period's decision, 1 = late
    input  logic rail,     // fine word at 0 or at the band's rail
    output logic lock
);

  localparam int WIN = 8;    // decisions that must hold both signs
  localparam int RUN = 16;   // longest run of one sign that keeps LOCK

  logic [WIN-2:0] win_q;            // the decisions before this one, newest in bit 0
  logic [WIN-1:0] win_d;            // the last WIN decisions with this one
  logic [3:0]     seen_q, seen_d;   // decisions since en rose, saturating at WIN
  logic [4:0]     run_q, run_d;     // present run length, saturating at RUN + 1
  logic [1:0]     lates_q, lates_d; // late decisions since en rose, saturating at 2
  logic           lock_d;
  logic           both, long_run;
  logic           prev;             // the decision before this one

  assign prev = win_q[0];

  always_comb begin
    win_d   = {win_q, late};
    seen_d  = (seen_q == 4'(WIN)) ? seen_q : seen_q + 4'd1;
    if (seen_q != 4'd0 && late == prev)
      run_d = (run_q == 5'(RUN + 1)) ? run_q : run_q + 5'd1;
    else
      run_d = 5'd1;
    lates_d = (late && lates_q != 2'd2) ? lates_q + 2'd1 : lates_q;

    both     = (seen_d == 4'(WIN)) && (win_d != '0) && (win_d != '1);
    long_run = (run_d > 5'(RUN));

    if (long_run || rail)
      lock_d = 1'b0;
    else if (lates_d == 2'd2 && both)
      lock_d = 1'b1;
    else
      lock_d = lock;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      win_q   <= '0;
      seen_q  <= '0;
      run_q   <= '0;
      lates_q <= '0;
      lock    <= 1'b0;
    end else if (!en) begin
      win_q   <= '0;
      seen_q  <= '0;
      run_q   <= '0;
      lates_q <= '0;
      lock    <= 1'b0;
    end else begin
      win_q   <= win_d[WIN-2:0];
      seen_q  <= seen_d;
      run_q   <= run_d;
      lates_q <= lates_d;
      lock    <= lock_d;
    end
  end

endmodule
