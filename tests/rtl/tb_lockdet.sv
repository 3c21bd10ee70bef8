`timescale 1ns / 1ps
// tb_lockdet: rtl/posring_lockdet.sv against its rule, modelled here from the whole history of
// decisions since en rose: LOCK rises with two late decisions seen, both signs in the last 8 and
// the fine word off the rails; it falls on a run longer than 16, on a rail, or with en low.
// Part 1, directed: the exact decision at which LOCK rises and falls. Part 2: 60,000 periods of
// random patterns (alternation, random, runs of 1 to 25, constant), en and rail from a fixed
// seed. Prints "tb_lockdet: N checks, M failures".
module tb_lockdet;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, late = 1'b0, rail = 1'b0;
  wire  lock;

  posring_lockdet dut (.clk(clk), .rst_n(rst_n), .en(en), .late(late), .rail(rail), .lock(lock));

  always #20 clk = ~clk;

  int checks = 0, fails = 0;
  int unsigned seed = 32'h0bad_5eed;
  bit hist [0:99999];
  int nd = 0, nl = 0;
  bit lock_ref = 1'b0;

  function automatic int unsigned rnd();   // xorshift32, fixed seed
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // The rule at one rising edge, from the history.
  function automatic void model_edge();
    bit has0, has1;
    int run;
    if (!en) begin
      nd = 0; nl = 0; lock_ref = 1'b0;
      return;
    end
    hist[nd % 100000] = late;
    nd++;
    if (late) nl++;
    has0 = 0; has1 = 0;
    if (nd >= 8)
      for (int j = nd - 8; j < nd; j++) begin
        if (hist[j % 100000]) has1 = 1; else has0 = 1;
      end
    run = 0;
    while (run < nd && run < 40 && hist[(nd - 1 - run) % 100000] == late) run++;
    if (run > 16 || rail) lock_ref = 1'b0;
    else if (nl >= 2 && has0 && has1) lock_ref = 1'b1;
  endfunction

  task automatic expect_eq(input string what, input int got, input int want);
    checks++;
    if (got != want) begin
      fails++;
      if (fails <= 20) $display("tb_lockdet: t=%0t %s = %0d, expected %0d", $time, what, got, want);
    end
  endtask

  // One period: inputs after the falling edge, LOCK checked after the rising edge.
  task automatic period(input logic l_en, input logic l_late, input logic l_rail);
    @(negedge clk);
    en = l_en; late = l_late; rail = l_rail;
    @(posedge clk);
    model_edge();
    #1;
    expect_eq("lock", int'(lock), int'(lock_ref));
  endtask

  int i, n, len, mode, rises, falls_run, falls_rail;
  bit v, was;

  initial begin
    #5;
    expect_eq("lock in reset", int'(lock), 0);
    #50 rst_n = 1'b1;

    // ---- part 1: directed ----
    // Alternation from en: LOCK after the 8th decision, not the 7th.
    period(1'b0, 1'b0, 1'b0);
    i = 0;
    while (i < 7) begin period(1'b1, (i % 2) == 0, 1'b0); i++; end
    expect_eq("alternation, 7 decisions", int'(lock), 0);
    period(1'b1, 1'b0, 1'b0);
    expect_eq("alternation, 8 decisions", int'(lock), 1);
    // A run of 16 keeps LOCK, the 17th drops it.
    i = 0;
    while (i < 16) begin period(1'b1, 1'b1, 1'b0); i++; end
    expect_eq("run of 16", int'(lock), 1);
    period(1'b1, 1'b1, 1'b0);
    expect_eq("run of 17", int'(lock), 0);
    // Capture needs two late decisions: seven early and one late hold both signs, but not yet.
    period(1'b0, 1'b0, 1'b0);
    i = 0;
    while (i < 7) begin period(1'b1, 1'b0, 1'b0); i++; end
    period(1'b1, 1'b1, 1'b0);
    expect_eq("one late decision", int'(lock), 0);
    period(1'b1, 1'b0, 1'b0);
    expect_eq("one late decision, then early", int'(lock), 0);
    period(1'b1, 1'b1, 1'b0);
    expect_eq("second late decision", int'(lock), 1);
    // A rail drops LOCK at once; off the rail it comes back with both signs in the window.
    period(1'b1, 1'b0, 1'b1);
    expect_eq("on a rail", int'(lock), 0);
    period(1'b1, 1'b1, 1'b0);
    expect_eq("off the rail", int'(lock), 1);
    // en low drops LOCK.
    period(1'b0, 1'b1, 1'b0);
    expect_eq("en low", int'(lock), 0);

    // ---- part 2: random ----
    i = 0; rises = 0; falls_run = 0; falls_rail = 0;
    while (i < 60000) begin
      mode = int'(rnd() % 5);
      len  = 20 + int'(rnd() % 200);
      n = 0;
      v = rnd() % 2;
      while (n < len) begin
        case (mode)
          0: v = ~v;                                   // alternation
          1: v = rnd() % 2;                            // random
          2: if (rnd() % (1 + rnd() % 25) == 0) v = ~v; // runs of various lengths
          3: ;                                         // constant
          default: if (rnd() % 4 == 0) v = ~v;
        endcase
        was = lock;
        period((rnd() % 400) != 0, v, (rnd() % 150) == 0);
        if (!was && lock) rises++;
        if (was && !lock && rail) falls_rail++;
        if (was && !lock && en && !rail) falls_run++;
        n++;
        i++;
      end
    end

    // The random part must have exercised every way in and out.
    $display("tb_lockdet: random part: %0d rises, %0d falls on a run, %0d on a rail",
             rises, falls_run, falls_rail);
    expect_eq("random part reached LOCK often", int'(rises >= 50), 1);
    expect_eq("random part lost LOCK on runs", int'(falls_run >= 20), 1);
    expect_eq("random part lost LOCK on rails", int'(falls_rail >= 20), 1);
    $display("tb_lockdet: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
