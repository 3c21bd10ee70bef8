`timescale 1ns / 1ps
module tb_track;
  import posring_pkg::*;

  logic                 clk = 1'b0, rst_n = 1'b1;
  logic                 load = 1'b0, load_half = 1'b0, load_search = 1'b0, step = 1'b0, late = 1'b0;
  logic                 alarm = 1'b0, probe = 1'b0, walk_half = 1'b0, nap_exit = 1'b0, nap_bias = 1'b1;
  logic                 restart = 1'b0, restore = 1'b0, load_locked = 1'b0;
  logic [6:0]           slip = 7'd30;
  logic [3:0]           nap_bound = 4'd5;
  logic [2:0]           walk_back = 3'd4;
  logic [1:0]           land_wait = 2'd0;
  logic [FINE_BITS-1:0] load_fine = '0, fine_max = FINE_BITS'(200);
  logic [2:0]           shift_k = '0;
  wire  [FINE_BITS-1:0] fine_d, fine_q;
  wire  [FRAC_BITS-1:0] frac_d;
  wire  [1:0][FINE_BITS-1:0] fine_next;
  wire  [1:0][FRAC_BITS-1:0] frac_next;
  wire                  rail_lo, rail_hi, searching, walking, direct, handing;

  posring_track dut (
      .clk(clk), .rst_n(rst_n), .load(load), .load_fine(load_fine), .load_half(load_half),
      .load_search(load_search), .load_locked(load_locked), .land_wait(land_wait), .nap_exit(nap_exit), .nap_bias(nap_bias),
      .nap_bound(nap_bound), .restart(restart), .restore(restore), .slip(slip),
      .probe(probe), .alarm(alarm), .walk_back(walk_back),
      .walk_half(walk_half), .step(step),
      .late(late), .shift_k(shift_k), .fine_max(fine_max), .load_max(fine_max),
      .fine_next(fine_next), .frac_next(frac_next), .fine_d(fine_d),
      .fine_q(fine_q), .rail_lo(rail_lo), .rail_hi(rail_hi), .searching(searching),
      .walking(walking), .direct(direct), .handing(handing));

  assign frac_d = frac_next[late];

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
  bit     last = 0, have_last = 0, odd = 1, armed = 0, turned = 0;
  bit     walk = 0, walked = 0, probing = 0, nap_walk = 0;
  int     early_exp = 0, land = 0, hand = 0, held = 0;

  function automatic int kk();
    return 4 + ((shift_k > 3) ? 3 : int'(shift_k));
  endfunction

  task automatic model_edge();
    longint top, delta, lsb, back, half, bias;
    bit same, was_probing;
    int give, run_before, gear, taken;
    k    = kk();
    top  = (longint'(fine_max) << k) + (longint'(1) << k) - 1;
    lsb  = longint'(1) << k;
    half = longint'(1) << (k - 1);
    back = longint'(nap_walk ? 5 : walk_back) << k;
    bias = longint'(nap_bound + 1) << k;
    was_probing = probing;
    probing = probing && !alarm;
    if (load) begin
      acc = (longint'((load_fine > fine_max) ? fine_max : load_fine) << k) + (load_half ? half : 0);
      exp_now = 0; odd = 1;
      run = 0; last = 1; have_last = load_search; armed = 0; turned = 0;
      walk = !load_locked; walked = 0; early_exp = 0; probing = 0;
      land = load_search ? land_wait : 0;
      nap_walk = 0; hand = 0; held = 0;
    end else begin
      if (nap_exit) begin
        if (nap_bias) acc = (acc < bias) ? half : (((acc - bias) >> k) << k) + half;
        probing = 0; exp_now = 0; run = 0; have_last = 0; odd = 1; armed = 0; turned = 0;
        walk = 1; walked = 0; early_exp = 0; land = 0; nap_walk = 1; hand = 0;
      end else if (restart) begin
        taken = ((longint'(slip) << k) > acc) ? int'(acc >> k) : int'(slip);
        acc = acc - (longint'(taken) << k);
        held = taken;
      end else if (restore) begin
        acc = acc + (longint'(held) << k);
        held = 0;
      end else if (step && land != 0) begin
        land--;
      end else if ((probe || alarm) && !walk && exp_now == 0) begin
        walk = 1; walked = 0; early_exp = 0; run = 1; odd = 1; last = 0; have_last = 1;
        probing = probe && !alarm;
        acc = (acc < lsb) ? 0 : acc - lsb;
      end else if (step && walk) begin
        same = have_last && (late == last);
        run_before = run;
        run = same ? ((run == 31) ? 31 : run + 1) : 1;
        if (late && was_probing) begin
          give = (run_before == 0) ? 0 : run_before - 1;
          if (give > (walk_half ? 3 : 2)) give = walk_half ? 3 : 2;
          acc = acc + (longint'(give) << k);
          if (acc > top) acc = top;
          walk = 0; probing = 0;
        end else if (late) begin
          acc = acc + (nap_walk ? 2 * lsb : walk_half ? half : lsb);
          if (acc > top) acc = top;
          walked = 1;
        end else if (walked) begin
          acc = (acc < back) ? 0 : (((acc - back) >> k) << k) + half;
          walk = 0;
          if (nap_walk) hand = 8;
          nap_walk = 0;
        end else if (was_probing) begin
          acc = (acc < lsb) ? 0 : acc - lsb;
        end else begin
          if (run > 8 && !odd && early_exp != 3) early_exp++;
          if (run > 8) odd = !odd;
          delta = lsb << early_exp;
          acc = (acc < delta) ? 0 : acc - delta;
        end
        last = late; have_last = 1;
      end else if (step) begin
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
        delta = longint'(1) << exp_now;
        if (hand != 0) begin
          gear = (hand > 8) ? 1 : (hand > 4) ? 2 : 3;
          hand--;
          if (exp_now < k - gear) delta = longint'(1) << (k - gear);
        end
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
    expect_eq("searching", searching, (walk && !probing) || exp_now != 0);
    expect_eq("walking", walking, walk);
    expect_eq("direct", direct, nap_walk || hand != 0);
    expect_eq("handing", handing, hand != 0);
    load = 0; load_search = 0; load_locked = 0; alarm = 0; probe = 0; nap_exit = 0; restart = 0; restore = 0;
  endtask

  int prior;
  initial begin
    #1 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    @(posedge clk) #1;

    // a load starts the walk: one LSB a late decision, then the first early one steps back
    load = 1; load_fine = FINE_BITS'(122); load_half = 1; tick();
    expect_eq("preset word", fine_q, 122);
    expect_eq("a load walks", searching, 1);
    step = 1; late = 1;
    repeat (3) tick();
    expect_eq("three late decisions walk three LSB", fine_q, 125);
    late = 0; tick();
    expect_eq("the first early decision steps back 4 LSB", fine_q, 121);
    expect_eq("and hands over at half an LSB", int'(acc - ((acc >> kk()) << kk())), 1 << (kk() - 1));
    expect_eq("the walk ends", searching, 0);

    // the shift-k loop: eight late decisions at k = 4 cross half an LSB
    late = 1;
    repeat (8) tick();
    expect_eq("eight late decisions cross half an LSB", fine_q, 122);
    repeat (12) tick();
    expect_eq("a long run in tracking does not search", searching, 0);

    // codes known to be locked: straight into the shift-k loop
    load = 1; load_locked = 1; load_fine = FINE_BITS'(140); load_half = 1; late = 1; tick();
    expect_eq("a locked load does not walk", walking, 0);
    expect_eq("and leaves the sigma-delta on", searching, 0);
    repeat (7) tick();
    expect_eq("seven late decisions stay below the next word", fine_q, 140);
    tick();
    expect_eq("the eighth crosses it", fine_q, 141);

    // below N = 18 the walk steps half an LSB
    load = 1; load_fine = FINE_BITS'(100); load_half = 0; walk_half = 1; tick();
    repeat (4) tick();
    expect_eq("four late decisions walk two LSB", fine_q, 102);
    walk_half = 0;

    // an early start steps one LSB, doubling every second decision beyond a run of 8 up to 8 LSB
    load = 1; load_fine = FINE_BITS'(150); tick();
    late = 0;
    repeat (8) tick();
    expect_eq("eight early decisions step 8 LSB", fine_q, 142);
    tick();
    expect_eq("the ninth steps one", fine_q, 141);
    tick();
    expect_eq("the tenth doubles", fine_q, 139);
    repeat (5) tick();
    expect_eq("up to 8 LSB a decision", early_exp, 3);
    prior = fine_q;
    tick();
    expect_eq("8 LSB a decision", prior - fine_q, 8);
    late = 1; tick();
    late = 0; tick();
    expect_eq("a late decision, then the step back", searching, 0);

    // an alarm in tracking starts the walk one LSB slow
    prior = fine_q;
    alarm = 1; late = 0; tick();
    expect_eq("the alarm steps one LSB", fine_q, prior - 1);
    expect_eq("the alarm walks", searching, 1);
    late = 1; tick();
    late = 0; tick();
    expect_eq("the walk after an alarm hands over", searching, 0);

    // a probe walks down one LSB a decision with the sigma-delta on, and at its first late
    // decision gives back two LSB (three below N = 18) but never its first step
    load = 1; load_fine = FINE_BITS'(120); load_half = 1; late = 1; tick();
    tick();
    late = 0; tick();
    expect_eq("the walk has handed over", walking, 0);
    prior = fine_q;
    probe = 1; late = 0; tick();
    expect_eq("the probe steps one LSB", fine_q, prior - 1);
    expect_eq("the probe walks", walking, 1);
    expect_eq("the sigma-delta stays on in the probe", searching, 0);
    repeat (4) tick();
    expect_eq("five early decisions in the probe", fine_q, prior - 5);
    late = 1; tick();
    expect_eq("the first late decision gives back two LSB", fine_q, prior - 3);
    expect_eq("and ends the probe", walking, 0);
    prior = fine_q;
    probe = 1; late = 0; tick();
    late = 1; tick();
    expect_eq("a probe that turns at once gives back nothing", fine_q, prior - 1);
    walk_half = 1;
    prior = fine_q;
    late = 0; probe = 1; tick();
    repeat (5) tick();
    late = 1; tick();
    expect_eq("below N = 18 the probe gives back three", fine_q, prior - 3);
    walk_half = 0;
    prior = fine_q;
    late = 0; probe = 1; tick();
    repeat (3) tick();
    alarm = 1; tick();
    expect_eq("an alarm in the probe makes it the walk", searching, 1);
    late = 1; tick();
    expect_eq("which walks up on a late decision", fine_q, prior - 5 + 1);
    late = 0; tick();
    expect_eq("and steps back at the next early one", walking, 0);

    // the nap's exit: BOUND + 1 LSB slow, the fraction at one half
    load = 1; load_fine = FINE_BITS'(90); load_half = 0; step = 0; tick();
    nap_bound = 4'd5; nap_exit = 1; tick();
    expect_eq("the exit steps six LSB slow", fine_q, 84);
    expect_eq("at half an LSB", int'(acc - ((acc >> kk()) << kk())), 1 << (kk() - 1));
    nap_bound = 4'd15; nap_exit = 1; tick();
    expect_eq("a bound of 15 steps 16 LSB", fine_q, 68);
    nap_exit = 1; tick();
    nap_exit = 1; tick();
    nap_exit = 1; tick();
    nap_exit = 1; tick();
    nap_exit = 1; tick();
    expect_eq("the exit stops at word 0", fine_q, 0);
    step = 1;

    // rails
    load = 1; load_fine = FINE_BITS'(180); load_half = 1; tick();
    late = 1;
    repeat (30) tick();
    expect_eq("top rail", fine_q, 200);
    expect_eq("rail_hi", rail_hi, 1);
    load = 1; load_fine = FINE_BITS'(20); tick();
    late = 0;
    repeat (30) tick();
    expect_eq("bottom rail", fine_q, 0);

    // the top of the word: its ninth bit and the rail at 511
    fine_max = FINE_BITS'(511);
    load = 1; load_fine = FINE_BITS'(250); load_half = 1; tick();
    late = 1;
    repeat (270) tick();
    expect_eq("top rail of the word", fine_q, 511);
    expect_eq("rail_hi at 511", rail_hi, 1);
    fine_max = FINE_BITS'(300);
    load = 1; load_fine = FINE_BITS'(480); tick();
    expect_eq("a load above the rail is clamped", fine_q, 300);
    fine_max = FINE_BITS'(200);

    // the nap's restart word: the slip off the word from the ring's start to the first injection
    load = 1; load_fine = FINE_BITS'(100); load_half = 1; step = 0; tick();
    slip = 7'd30; restart = 1; tick();
    expect_eq("the restart word slips 30 LSB", fine_q, 70);
    restore = 1; tick();
    expect_eq("and the word is back at the first injection", fine_q, 100);
    expect_eq("with its fraction", int'(acc - ((acc >> kk()) << kk())), 1 << (kk() - 1));
    load = 1; load_fine = FINE_BITS'(12); tick();
    restart = 1; tick();
    expect_eq("near the rail the restart word stops at word 0", fine_q, 0);
    restore = 1; tick();
    expect_eq("and the word is back", fine_q, 12);

    // the nap's walk: two LSB a late decision, five back at the first early one, then a hand-over
    // of four decisions at a quarter and four at an eighth LSB
    load = 1; load_fine = FINE_BITS'(100); load_half = 0; tick();
    nap_bound = 4'd5; nap_exit = 1; tick();
    expect_eq("the nap's exit steps six LSB slow", fine_q, 94);
    expect_eq("and drives the lines directly", direct, 1);
    step = 1; late = 1;
    repeat (5) tick();
    expect_eq("five late decisions walk ten LSB", fine_q, 104);
    late = 0; tick();
    expect_eq("the first early decision steps back five", fine_q, 99);
    expect_eq("the walk ends", walking, 0);
    expect_eq("the hand-over begins", handing, 1);
    late = 1;
    repeat (4) tick();
    expect_eq("four decisions at a quarter LSB", acc, (longint'(99) << kk()) + (longint'(1) << (kk() - 1)) + 4 * (longint'(1) << (kk() - 2)));
    prior = int'(acc);
    repeat (4) tick();
    expect_eq("four at an eighth", acc - prior, 4 * (longint'(1) << (kk() - 3)));
    expect_eq("the hand-over ends", handing, 0);
    expect_eq("the lines go back to the prescaler side", direct, 0);
    prior = int'(acc);
    tick();
    expect_eq("then the register's k", acc - prior, 1);

    // hop landing: the walk from the landing code
    load = 1; load_fine = FINE_BITS'(50); load_search = 1; step = 0; tick();
    step = 1; late = 1; tick();
    expect_eq("hop: walk from the landing code", fine_q, 51);

    // the decisions on the old band's lines pass
    land_wait = 2'd2;
    load = 1; load_fine = FINE_BITS'(50); load_search = 1; step = 0; tick();
    step = 1; late = 0; tick();
    step = 0; tick();
    step = 1; tick();
    expect_eq("hop: two decisions on the old lines pass", fine_q, 50);
    expect_eq("hop: the walk runs meanwhile", searching, 1);
    late = 1; tick();
    expect_eq("hop: the third decision walks", fine_q, 51);
    land_wait = 2'd3;
    load = 1; load_fine = FINE_BITS'(80); load_search = 0; tick();
    late = 0; tick();
    expect_eq("a load that is no hop walks at once", fine_q, 79);

    // the model's decisions after a nap that moved the ring 0.2% slow (tests/rtl/gen_nap_decisions.sh):
    // the walk runs to the stream's first early decision, steps back five and hands over
    begin
      int fd, got, lates;
      int stream [$];
      fd = $fopen("tests/cases/nap_decisions_tt.txt", "r");
      expect_eq("the recorded nap stream opens", fd != 0, 1);
      if (fd != 0) begin
        while (!$feof(fd)) begin
          string text;
          void'($fgets(text, fd));
          if (text.len() > 0 && text[0] != "#" && $sscanf(text, "%d", got) == 1) stream.push_back(got);
        end
        $fclose(fd);
      end
      expect_eq("the recorded nap stream holds thirty decisions", stream.size() >= 30, 1);
      lates = 0;
      while (lates < stream.size() && stream[lates] == 1) lates++;
      shift_k = 3'd1; fine_max = FINE_BITS'(300);
      load = 1; load_fine = FINE_BITS'(185); load_half = 1; step = 0; tick();
      nap_bound = 4'd5; nap_bias = 1; nap_exit = 1; tick();
      slip = 7'd27; restart = 1; tick();
      expect_eq("the restart word", fine_q, 152);
      restore = 1; tick();
      expect_eq("the word from the first injection", fine_q, 179);
      step = 1;
      foreach (stream[i]) begin
        late = stream[i] != 0;
        tick();
        if (i == lates - 1) expect_eq("the walk's last late decision", fine_q, 179 + 2 * lates);
        if (i == lates) begin
          expect_eq("the step back at the stream's first early decision", fine_q, 179 + 2 * lates - 5);
          expect_eq("then the hand-over", handing, 1);
        end
        if (i == lates + 8) expect_eq("the hand-over lasts eight decisions", handing, 0);
      end
      shift_k = '0; fine_max = FINE_BITS'(200);
    end

    // random decisions, loads, shifts and rails
    for (int i = 0; i < 40000; i++) begin
      step = (rnd() % 8) != 0;
      late = (rnd() % 2) != 0;
      if (rnd() % 500 == 0) begin
        load = 1; load_fine = FINE_BITS'(rnd()); load_half = (rnd() % 2) != 0; load_search = (rnd() % 2) != 0;
        load_locked = !load_search && (rnd() % 4 == 0);
      end else if (rnd() % 700 == 0) begin
        restart = 1; slip = 7'(rnd());
      end else if (rnd() % 700 == 0) begin
        restore = 1;
      end else if (rnd() % 300 == 0) begin
        alarm = 1;
      end else if (rnd() % 200 == 0) begin
        probe = 1;

      end else if (rnd() % 900 == 0) begin
        nap_exit = 1; nap_bound = 4'(rnd()); nap_bias = (rnd() % 4) != 0;
      end
      // the lock detector raises both only for an early decision
      if (late) begin
        alarm = 0; probe = 0;
      end
      if (rnd() % 1000 == 0) begin
        walk_half = (rnd() % 2) != 0; walk_back = 3'(rnd()); land_wait = 2'(rnd());
      end
      if (rnd() % 3000 == 0) shift_k = 3'(rnd());
      if (rnd() % 2000 == 0) fine_max = FINE_BITS'(rnd() | 16);
      tick();
    end

    $display("tb_track: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
