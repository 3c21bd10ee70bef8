`timescale 1ns / 1ps
module tb_track;
  import posring_pkg::*;

  logic                 clk = 1'b0, rst_n = 1'b1;
  logic                 load = 1'b0, load_half = 1'b0, load_search = 1'b0, relock = 1'b0, step = 1'b0, late = 1'b0;
  logic [FINE_BITS-1:0] load_fine = '0, fine_max = FINE_BITS'(200);
  logic [2:0]           shift_k = '0, relock_exp = 3'd1;
  wire  [FINE_BITS-1:0] fine_d, fine_q;
  wire  [FRAC_BITS-1:0] frac_d;
  wire                  rail_lo, rail_hi, searching;

  posring_track dut (
      .clk(clk), .rst_n(rst_n), .load(load), .load_fine(load_fine), .load_half(load_half),
      .load_search(load_search), .relock(relock), .relock_exp(relock_exp), .step(step),
      .late(late), .shift_k(shift_k), .fine_max(fine_max), .fine_d(fine_d), .frac_d(frac_d),
      .fine_q(fine_q), .rail_lo(rail_lo), .rail_hi(rail_hi), .searching(searching));

  always #20 clk = ~clk;

  int checks = 0, fails = 0;
  int unsigned seed = 32'h2468_ace1;

  function automatic int unsigned rnd();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  task automatic expect_eq(input string what, input longint got, input longint want);
    checks++;
    if (got != want) begin
      fails++;
      if (fails <= 20) $display("tb_track: FAIL %s: %0d, expected %0d at %0t", what, got, want, $time);
    end
  endtask

  // model
  longint acc = 0;
  int     exp_now = 0, run = 0, k = 4;
  bit     last = 0, have_last = 0, odd = 1, in_relock = 0, skip = 0, armed = 0, turned = 0;

  function automatic int kk();
    return 4 + ((shift_k > 3) ? 3 : int'(shift_k));
  endfunction

  task automatic model_edge();
    longint top, delta;
    bit same, take;
    k   = kk();
    top = (longint'(fine_max) << k) + (longint'(1) << k) - 1;
    take = step && !(in_relock && skip);
    if (load) begin
      acc = (longint'((load_fine > fine_max) ? fine_max : load_fine) << k) + (load_half ? (longint'(1) << (k - 1)) : 0);
      exp_now = 0; in_relock = 0; skip = 0; odd = 1;
      run = load_search ? 8 : 0; last = 1; have_last = load_search; armed = 1; turned = 0;
    end else if (relock) begin
      exp_now = (relock_exp + k > k + 3) ? k + 3 : relock_exp + k;
      in_relock = 1; skip = 0; run = 0; have_last = 0; odd = 1; armed = 1; turned = 0;
    end else begin
      if (step) skip = !skip;
      if (take) begin
        same = have_last && (late == last);
        run = same ? ((run == 31) ? 31 : run + 1) : 1;
        if (have_last && !same) begin
          exp_now = (exp_now == 0) ? 0 : exp_now - 1;
          odd = 1;
          if (armed) turned = 1;
          if (exp_now == 0) armed = 0;
        end else if (run > 8 && armed && !turned) begin
          if (odd && exp_now < k + 3) exp_now++;
          odd = !odd;
        end
        if (exp_now == 0) in_relock = 0;
        delta = longint'(1) << exp_now;
        if (late) acc = (acc + delta > top) ? top : acc + delta;
        else acc = (acc < delta) ? 0 : acc - delta;
        last = late; have_last = 1;
      end
    end
    if (acc > top) acc = top;
  endtask

  function automatic int model_fine();
    longint f;
    f = acc >> kk();
    return (f > fine_max) ? fine_max : int'(f);
  endfunction

  task automatic tick();
    @(negedge clk);
    model_edge();
    expect_eq("fine_d", fine_d, model_fine());
    expect_eq("frac_d", frac_d, (acc & ((longint'(1) << kk()) - 1)) << (FRAC_BITS - kk()));
    @(posedge clk);
    #1;
    expect_eq("fine_q", fine_q, model_fine());
    expect_eq("rail_hi", rail_hi, model_fine() >= fine_max);
    expect_eq("rail_lo", rail_lo, model_fine() == 0);
    expect_eq("searching", searching, in_relock || exp_now != 0);
    load = 0; load_search = 0; relock = 0;
  endtask

  int prior;
  initial begin
    #1 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    @(posedge clk) #1;

    // a preset load, then sixteen late decisions at k = 4: one LSB from the middle of 122
    load = 1; load_fine = FINE_BITS'(122); load_half = 1; tick();
    expect_eq("preset word", fine_q, 122);
    step = 1; late = 1;
    repeat (8) tick();
    expect_eq("eight late decisions cross half an LSB", fine_q, 123);

    // a run longer than 8 doubles every second decision, up to 8 LSB a decision
    repeat (14) tick();
    expect_eq("step reaches 8 LSB", exp_now, 7);
    prior = fine_q;
    tick();
    expect_eq("8 LSB a decision", fine_q - prior, 8);
    late = 0; tick();
    expect_eq("a turn halves", exp_now, 6);
    late = 1; tick();
    expect_eq("a second turn halves again", exp_now, 5);
    repeat (12) tick();
    expect_eq("after its first turn a long run does not double", exp_now, 5);
    late = 0; tick();

    // the search halves back to one unit and is disarmed: a later long run steps one unit
    repeat (3) begin late = 1; tick(); late = 0; tick(); end
    late = 1; tick();
    expect_eq("halved back to one unit", exp_now, 0);
    expect_eq("disarmed", armed, 0);
    repeat (12) tick();
    expect_eq("a long run in tracking does not search", exp_now, 0);

    // rails
    load = 1; load_fine = FINE_BITS'(180); load_half = 1; tick();
    late = 1;
    repeat (60) tick();
    expect_eq("top rail", fine_q, 200);
    expect_eq("rail_hi", rail_hi, 1);
    late = 0;
    repeat (120) tick();
    expect_eq("bottom rail", fine_q, 0);

    // the top of the word: its ninth bit and the rail at 511
    fine_max = FINE_BITS'(511);
    load = 1; load_fine = FINE_BITS'(250); load_half = 1; tick();
    late = 1;
    repeat (80) tick();
    expect_eq("top rail of the word", fine_q, 511);
    expect_eq("rail_hi at 511", rail_hi, 1);
    fine_max = FINE_BITS'(300);
    load = 1; load_fine = FINE_BITS'(480); tick();
    expect_eq("a load above the rail is clamped", fine_q, 300);
    fine_max = FINE_BITS'(200);

    // relock: first step 2 LSB, one decision every second period
    load = 1; load_fine = FINE_BITS'(100); load_half = 0; step = 0; tick();
    relock = 1; relock_exp = 3'd1; tick();
    expect_eq("relock step", exp_now, 5);
    step = 1; late = 1;
    tick();
    prior = fine_q;
    tick();
    expect_eq("relock skips every second period", fine_q, prior);
    tick();
    expect_eq("relock decision of 2 LSB", fine_q, prior + 2);

    // hop landing: the first late decision already doubles
    load = 1; load_fine = FINE_BITS'(50); load_search = 1; step = 0; tick();
    step = 1; late = 1; tick();
    expect_eq("hop: search from the landing code", exp_now, 1);

    // random decisions, loads, shifts and rails
    for (int i = 0; i < 40000; i++) begin
      step = (rnd() % 8) != 0;
      late = (rnd() % 2) != 0;
      if (rnd() % 500 == 0) begin
        load = 1; load_fine = FINE_BITS'(rnd()); load_half = (rnd() % 2) != 0; load_search = (rnd() % 2) != 0;
      end else if (rnd() % 700 == 0) begin
        relock = 1; relock_exp = 3'(rnd());
      end
      if (rnd() % 3000 == 0) shift_k = 3'(rnd());
      if (rnd() % 2000 == 0) fine_max = FINE_BITS'(rnd() | 16);
      tick();
    end

    $display("tb_track: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
