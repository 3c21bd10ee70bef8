`timescale 1ns / 1ps
module tb_ctrl;
  import posring_pkg::*;
  `include "posring_enc_table.svh"

  localparam real TREF = 40.0;
  localparam real WP = 0.35, THETA = 0.030, EARLY = -0.100;

  logic rst_n = 1'b1;
  `include "ctrl_harness.svh"

  int   checks = 0, fails = 0;
  int   n_target = 24;
  real  scale = 1.0;
  logic ref_on = 1'b1;

  task automatic expect_true(input string what, input bit ok);
    checks++;
    if (!ok) begin
      fails++;
      $display("tb_ctrl: FAIL %s at %0t", what, $time);
    end
  endtask

  // reference
  initial forever begin
    #(TREF / 2);
    if (ref_on) clk_ref = ~clk_ref;
    else clk_ref = 1'b0;
  end

  // ring stand-in, with bands 11% apart and 0.06% a unit of the encoder table. With injection on
  // and e = Tref*(f_target/f - 1) inside (-100 ps, Wp) the ring is locked (the transistor loop
  // still corrects part of e near -75 ps) and clk_pre runs at exactly N*fref/8, else at f/8.
  function automatic real ring_mhz(input logic [LINES-1:0] lines);
    int b, w;
    b = 0;
    for (int t = 0; t < TRISTATES; t++) b += lines[tristate_line(t)];
    w = 0;
    for (int r = 0; r < RANKS; r++) if (lines[rank_line(RANK_LO + r)]) w += ENC_W[b][r];
    for (int k = 0; k < UNITS; k++) if (!lines[unit_line(k)]) w++;
    return scale * 194.0 * (1.11 ** b) * (1.0 + 0.0006 * w);
  endfunction

  real  f_mhz, e_ns, half_ns;
  logic locked_ring;
  always @* begin
    f_mhz = ring_mhz(ctrl);
    e_ns  = TREF * (n_target * 25.0 / f_mhz - 1.0);
    locked_ring = inj_en && ref_on && e_ns > EARLY && e_ns < WP;
  end

  initial forever begin
    if (run && div_rstn) begin
      half_ns = locked_ring ? 4.0 * 1000.0 / (n_target * 25.0) : 4.0 * 1000.0 / f_mhz;
      #(half_ns) clk_pre = ~clk_pre;
    end else begin
      clk_pre = 1'b0;
      #1;
    end
  end

  // an unlocked ring slips against the reference by e a period, so its decisions take both signs
  // as the phase wraps over one ring cycle. A locked ring reads e itself, and in (-100 ps, theta)
  // it is held early by the pulse's trailing edge, counting right with every decision early.
  real  slip_ns = 0.0, cycle_ns;
  always @(posedge clk_ref) begin
    if (locked_ring || !run) begin
      slip_ns = 0.0;
    end else begin
      cycle_ns = 1000.0 / f_mhz;
      slip_ns += e_ns;
      slip_ns -= cycle_ns * $floor(slip_ns / cycle_ns + 0.5);
    end
    late <= #2 (det_en && run && (locked_ring ? e_ns > THETA : slip_ns > 0.0));
  end

  logic [31:0] rd;
  logic        err;

  task automatic wait_lock(input int limit, output int took);
    took = 0;
    while (!lock && took < limit) begin
      @(posedge clk_ref);
      took++;
    end
  endtask

  // from STANDBY's fall to just after the clock edge that takes the exit's word
  task automatic exit_wait(output int edges);
    edges = 0;
    do begin
      @(negedge clk_ref);
      edges++;
    end while (!dut.nap_exit);
    @(posedge clk_ref) #1;
  endtask

  task automatic wait_periods(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  // a nap of 30 periods after 3000 in lock, the ring moved by drift while stopped
  task automatic drifting_nap(input int bound, input real drift);
    logic [31:0] rd_nap;
    logic err_nap;
    apb(1, 8'h20, bound, rd_nap, err_nap);
    wait_periods(3000);
    standby = 1'b1;
    wait_periods(30);
    scale = scale * drift;
    standby = 1'b0;
  endtask

  // LOCK must never be high while the ring slips a cycle, so e's mean over a period (the sigma-delta
  // changes the lines within one) must stay inside (-T/2, Wp). The fine holes of the table make
  // the loop hunt by up to 0.4% at some words, so e dips below the stand-in's -100 ps for a period.
  // The 64 periods after a hop are counted apart, because a landing inherits the step of the rail word it
  // left, which some tables make large (notes/rtl-hop-rail-step.md).
  int   false_lock = 0, e_count = 0, since_hop = 1000, hop_slips = 0;
  real  e_sum = 0.0, e_mean;
  logic watch = 1'b1;
  always @(posedge clk_pre) begin
    e_sum += e_ns;
    e_count++;
  end
  always @(negedge clk_ref) begin
    e_mean = (e_count > 0) ? e_sum / e_count : e_ns;
    if (dut.load_search) since_hop = 0;
    else if (since_hop < 1000) since_hop++;
    if (lock && !(inj_en && ref_on && e_mean > -500.0 / (25.0 * n_target) && e_mean < WP)) begin
      if (since_hop < 64) hop_slips++;
      else if (watch) false_lock++;
    end
    e_sum = 0.0;
    e_count = 0;
  end

  int took, waited, lock_drops, cold_band, lock_high;
  logic [FINE_BITS-1:0] nap_word;
  localparam logic [31:0] PRESET_BAND = 32'd11, PRESET_FINE = 32'd110;

  function automatic int override_top();
    int sum;
    sum = UNITS;
    for (int r = 0; r < RANKS; r++) sum += ENC_W[BAND_TOP][r];
    return sum;
  endfunction
  initial begin
    #1 rst_n = 1'b0;
    wait_periods(4);
    #3 rst_n = 1'b1;
    wait_periods(3);

    // registers after reset
    apb(0, 8'h04, 0, rd, err);
    expect_true("N resets to 24", rd[4:0] == 5'd24 && !err);
    apb(1, 8'h04, 32'd11, rd, err);
    expect_true("N = 11 refused", err);
    apb(1, 8'h04, 32'd0, rd, err);
    expect_true("N = 0 refused", err);
    apb(1, 8'h04, 32'd25, rd, err);
    expect_true("N = 25 refused", err);
    apb(1, 8'h04, 32'd255, rd, err);
    expect_true("N = 255 refused", err);
    apb(0, 8'h04, 0, rd, err);
    expect_true("N unchanged by refused writes", rd[4:0] == 5'd24);
    apb(0, 8'h14, 0, rd, err);
    expect_true("N_ERR set", rd[7]);
    apb(1, 8'h14, 32'h80, rd, err);
    apb(0, 8'h14, 0, rd, err);
    expect_true("N_ERR cleared by a write of one", !rd[7]);
    apb(0, 8'h40, 0, rd, err);
    expect_true("unmapped address refused", err);
    apb(0, 8'h24, 0, rd, err);
    expect_true("the word after NAP refused", err);

    // nap bound
    apb(0, 8'h20, 0, rd, err);
    expect_true("NAP resets to a bound of 5 LSB", rd == 32'd5 && !err);
    apb(1, 8'h20, 32'h00ff_fff9, rd, err);
    apb(0, 8'h20, 0, rd, err);
    expect_true("NAP takes BOUND, and SLIP only with SLIP_WRITE", rd == 32'd9 && !err);
    apb(1, 8'h20, 32'h0200_2a05, rd, err);
    apb(0, 8'h20, 0, rd, err);
    expect_true("NAP's SLIP written with SLIP_WRITE", rd == 32'h0000_2a05 && !err);

    // override codes: every bit of the fine field, then codes above the top band and its rail
    apb(1, 8'h10, 32'h0001_ab05, rd, err);
    apb(0, 8'h10, 0, rd, err);
    expect_true("OVERRIDE reads back band 5, fine 0x1ab, PRESET 0", rd == 32'h0001_ab05 && !err);
    apb(1, 8'h10, 32'h0201_ab05, rd, err);
    apb(0, 8'h10, 0, rd, err);
    expect_true("OVERRIDE reads back LOCKED", rd == 32'h0201_ab05 && !err);
    apb(1, 8'h10, 32'h0101_ff1f, rd, err);
    wait_periods(3);
    apb(0, 8'h14, 0, rd, err);
    expect_true("an override above the top band and its rail is clamped and flagged",
                !err && rd[15] && rd[12:8] == 5'(BAND_TOP) && rd[24:16] == 9'(override_top()));
    apb(1, 8'h10, 32'h0, rd, err);
    apb(1, 8'h14, 32'h8000, rd, err);
    apb(0, 8'h14, 0, rd, err);
    expect_true("OVR_ERR cleared by a write of one", !rd[15]);

    // cold start at N = 24
    apb(1, 8'h00, 32'h3, rd, err);

    // the reference stopped in band search, at band 3 (265 MHz, far below N*fref): two quiet
    // periods raise nothing, a loss raises REF_LOST within five periods of the missing edge
    wait (dut.seq_state == 5'd4 && dut.cal_stage == 2'd1 && band == 5'd3);
    @(negedge clk_ref);
    ref_on = 1'b0;
    #(1.75 * TREF);
    ref_on = 1'b1;
    wait_periods(6);
    expect_true("band search: two quiet periods raise no REF_LOST", !ref_lost);
    @(negedge clk_ref);
    ref_on = 1'b0;
    #(5.5 * TREF);
    expect_true("band search: REF_LOST within 5 periods of the loss", ref_lost);
    #(4.5 * TREF);
    ref_on = 1'b1;
    wait_periods(20);
    apb(1, 8'h14, 32'h40, rd, err);
    apb(0, 8'h14, 0, rd, err);
    expect_true("band search: REF_LOST cleared after the return, band search again",
                !ref_lost && !rd[6] && rd[3:0] == 4'd1);
    wait_lock(200000, took);
    expect_true("cold LOCK at N = 24", lock);
    expect_true("the probe waits 7 decisions at N = 24", dut.probe_span == 6'd7);
    $display("tb_ctrl: cold LOCK at N = 24 after %0d periods, band %0d fine %0d, %.1f MHz", took, band, fine, f_mhz);
    apb(0, 8'h18, 0, rd, err);
    expect_true("last count 128N +- 1", rd[15:0] >= 16'd3071 && rd[15:0] <= 16'd3073);
    apb(0, 8'h1c, 0, rd, err);
    expect_true("hop table filled both ways", rd[15] && rd[31]);
    cold_band = band;
    wait_periods(3000);
    expect_true("LOCK holds", lock);

    // drift: the ring slows by 8% over 12000 periods, past the top of its band (at k = 5 the loop
    // follows at most one LSB, 0.05%, in 32 periods). The cold lock lies 38 units under band 9's top
    // with the measured table, whose bands span 315 to 460 units, and 12% ran through two bands
    lock_drops = 0;
    for (int i = 0; i < 12000; i++) begin
      scale = 1.0 - 0.08 * i / 12000.0;
      @(posedge clk_ref);
      if (!lock) lock_drops++;
    end
    wait_periods(3000);
    expect_true("hop up under drift, LOCK kept", band == cold_band + 1 && lock && lock_drops == 0);
    $display("tb_ctrl: after the drift band %0d fine %0d, LOCK low in %0d periods, %0d periods outside (-T/2, Wp) after the hop",
             band, fine, lock_drops, hop_slips);
    apb(0, 8'h1c, 0, rd, err);
    expect_true("after the hop the table holds the new band's entries both ways", rd[15] && rd[31]);

    // a second hop up, from the band the first one reached
    lock_drops = 0;
    for (int i = 0; i < 12000; i++) begin
      scale = 0.92 - 0.08 * i / 12000.0;
      @(posedge clk_ref);
      if (!lock) lock_drops++;
    end
    wait_periods(3000);
    expect_true("a second hop up, LOCK kept", band == cold_band + 2 && lock && lock_drops == 0);
    $display("tb_ctrl: after the second drift band %0d fine %0d, LOCK low in %0d periods", band, fine, lock_drops);

    // N = 12 while locked
    apb(1, 8'h04, 32'd12, rd, err);
    #2;
    expect_true("LOCK falls at the write of N", !lock && !err);
    n_target = 12;
    wait_lock(200000, took);
    expect_true("LOCK again at N = 12", lock && f_mhz < 305.0 && f_mhz > 295.0);
    expect_true("the probe waits 8 decisions at N = 12", dut.probe_span == 6'd8);
    $display("tb_ctrl: LOCK at N = 12 after %0d periods, %.1f MHz", took, f_mhz);

    // standby and a warm restart, the nap's bound set to 1 LSB as for a short nap with no drift
    apb(1, 8'h20, 32'd1, rd, err);
    wait_periods(100);
    nap_word = fine;
    standby = 1'b1;
    wait_periods(8);
    expect_true("standby: ring, injection, detector and divider off", !run && !inj_en && !det_en && !div_rstn && !lock);
    apb(0, 8'h14, 0, rd, err);
    expect_true("standby: registers answer, state 6", rd[3:0] == 4'd6);
    wait_periods(50);
    standby = 1'b0;
    exit_wait(waited);
    expect_true("the nap's exit steps the word slow by the bound and one LSB", fine == nap_word - 9'd2);
    wait_lock(100, took);
    expect_true("warm LOCK within 20 cycles", lock && took + waited <= 20);
    $display("tb_ctrl: warm LOCK %0d periods after STANDBY fell, word %0d before the nap", took + waited, nap_word);
    wait_periods(3000);
    expect_true("warm LOCK holds past the next counts", lock);

    // the same nap at the reset bound: the exit's word is 6 LSB slow
    apb(1, 8'h20, 32'd5, rd, err);
    nap_word = fine;
    standby = 1'b1;
    wait_periods(58);
    standby = 1'b0;
    exit_wait(waited);
    expect_true("at the reset bound the exit's word is 6 LSB slow", fine == nap_word - 9'd6);
    wait_lock(100, took);
    expect_true("warm LOCK at the reset bound", lock);
    $display("tb_ctrl: at the reset bound warm LOCK %0d periods after STANDBY fell", took + waited);
    wait_periods(3000);

    // reference lost for ten periods
    wait_periods(50);
    @(negedge clk_ref);
    watch  = 1'b0;
    ref_on = 1'b0;
    #(4 * TREF);
    expect_true("REF_LOST: injection, detector and LOCK off within 4 periods", !inj_en && !det_en && !lock);
    expect_true("REF_LOST raised while the reference is away", ref_lost);
    #(6 * TREF);
    ref_on = 1'b1;
    watch  = 1'b1;
    wait_periods(4);
    expect_true("REF_LOST flagged", ref_lost);
    wait_lock(200000, took);
    expect_true("LOCK after the reference returned", lock);
    $display("tb_ctrl: LOCK %0d periods after the reference returned", took);

    // a nap leaves the ring 0.15% fast. With a bound of 0 the exit's word is one LSB slow and
    // the ring runs fast of it, but the restart word still lands the first edge late, so the walk
    // steps it slow from the early side and the warm rule captures.
    drifting_nap(0, 1.0015);
    wait_lock(100, took);
    expect_true("a 0.15% fast nap outside a bound of 0: warm LOCK", lock);
    $display("tb_ctrl: 0.15%% fast nap outside a bound of 0, warm LOCK %0d periods after STANDBY fell, fine %0d",
             took, fine);

    // the same drift with the bound at 5 LSB restarts slow, so the warm rule captures
    drifting_nap(5, 1.0015);
    wait_lock(100, took);
    expect_true("a 0.15% fast nap inside the bound: warm LOCK", lock);
    $display("tb_ctrl: 0.15%% fast nap inside the bound, warm LOCK %0d periods after STANDBY fell", took);

    // the ring jumps 3% fast while locked and counts wrong
    wait_periods(3000);
    watch = 1'b0;
    scale = scale * 1.03;
    wait_periods(2200);
    expect_true("count miss: LOCK falls", !lock);
    watch = 1'b1;
    wait_lock(200000, took);
    expect_true("count miss: band search again and LOCK", lock);
    $display("tb_ctrl: after the count miss, LOCK %0d periods later, band %0d fine %0d", took, band, fine);

    // too fast and too slow
    watch = 1'b0;
    scale = 1.6;
    apb(1, 8'h04, 32'd12, rd, err);
    wait_periods(3000);
    expect_true("too fast: CAL_FAIL, ring stopped, injection off", cal_fail && !run && !inj_en && !det_en);
    expect_true("too fast: parked at band 0, fine word 0", band == '0 && fine == '0);
    apb(1, 8'h00, 32'h0, rd, err);
    apb(1, 8'h00, 32'h3, rd, err);
    wait_periods(50);
    expect_true("CAL_FAIL: ring stays stopped after RUN", cal_fail && !run);
    standby = 1'b1;
    wait_periods(20);
    standby = 1'b0;
    wait_periods(50);
    expect_true("CAL_FAIL: ring stays stopped after a nap", cal_fail && !run);
    scale = 0.4;
    n_target = 24;
    apb(1, 8'h04, 32'd24, rd, err);
    wait_periods(5);
    expect_true("a write of N clears CAL_FAIL", !cal_fail);
    wait_periods(3000);
    expect_true("too slow: CAL_FAIL, ring stopped, injection off", cal_fail && !run && !inj_en && !det_en);
    apb(0, 8'h14, 0, rd, err);
    expect_true("too slow: parked at the top band, fine word on its rail",
                rd[12:8] == 5'(BAND_TOP) && rd[24:16] == 9'(override_top()) && band == BAND_TOP);

    // preset codes that run 26 cycles a period at N = 24
    watch = 1'b0;
    scale = 1.0;
    apb(1, 8'h10, 32'h0100_0000 | (PRESET_FINE << 8) | PRESET_BAND, rd, err);
    apb(1, 8'h04, 32'd24, rd, err);
    // the walk steps the fast codes slow for a run of early decisions before the warm rule captures
    took = 0;
    while (!lock && took < 40) begin
      @(posedge clk_ref);
      took++;
    end
    $display("tb_ctrl: preset band %0d fine %0d, %.1f MHz, %.2f cycles a period", band, fine, f_mhz, f_mhz / 25.0);
    expect_true("preset: warm LOCK from the override codes", lock);
    took = 0;
    while (lock && took < 5000) begin
      @(posedge clk_ref);
      took++;
    end
    expect_true("preset: LOCK falls at the first count", !lock);
    apb(0, 8'h18, 0, rd, err);
    $display("tb_ctrl: preset LOCK fell after %0d periods, count %0d", took, rd[15:0]);
    lock_high = 0;
    for (int i = 0; i < 6000; i++) begin
      @(posedge clk_ref);
      if (lock) lock_high++;
    end
    expect_true("preset: after a count miss LOCK stays low", lock_high == 0);
    apb(0, 8'h14, 0, rd, err);
    expect_true("preset: tracking goes on, not locked", rd[3:0] == 4'd4 || rd[3:0] == 4'd10);
    standby = 1'b1;
    wait_periods(30);
    standby = 1'b0;
    lock_high = 0;
    for (int i = 0; i < 3000; i++) begin
      @(posedge clk_ref);
      if (lock) lock_high++;
    end
    expect_true("preset: no warm LOCK after a nap that follows a count miss", lock_high == 0);
    $display("tb_ctrl: preset after the miss, LOCK high in %0d periods, %.2f cycles a period", lock_high, f_mhz / 25.0);
    apb(1, 8'h10, 32'h0, rd, err);

    expect_true("LOCK never high with the ring unlocked", false_lock == 0);
    $display("tb_ctrl: %0d checks, %0d failures", checks, fails);
    $finish;
  end

  // no output ever unknown after reset
  always @(posedge clk_ref) if (rst_n && $time > 400)
    if ((^{ctrl, inj_en, det_en, run, div_rstn, lock, cal_fail, ref_lost, band, fine, pready}) === 1'bx) begin
      fails++;
      $display("tb_ctrl: FAIL unknown output at %0t", $time);
    end
endmodule
