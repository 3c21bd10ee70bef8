`timescale 1ns / 1ps
// tb_track: rtl/posring_track.sv against the tracking rule of the architecture, written here as
// an integer model: acc steps +1 (late) or -1 (early) a counted period, saturates at
// (fine_max << k) + 2^k - 1 and at 0, loads (min(preset, fine_max) << k) + 2^(k-1), fine = acc >> k
// (clamped to fine_max), k = 4 + min(shift_k, 3).
// Part 1, directed: the LSB counts after a preset at each k, both rails. Part 2: 40,000 periods
// of random decisions, presets, rails and shifts from a fixed seed. Every period checks fine_d
// before the edge and fine_q and rail after it. Prints "tb_track: N checks, M failures".
module tb_track;
  logic       clk = 1'b0, rst_n = 1'b0, load = 1'b0, step = 1'b0, late = 1'b0;
  logic [7:0] fine_load = 8'd0, fine_max = 8'd196;
  logic [2:0] shift_k = 3'd0;
  wire  [7:0] fine_d, fine_q;
  wire        rail;

  posring_track dut (
      .clk(clk), .rst_n(rst_n), .load(load), .fine_load(fine_load), .step(step), .late(late),
      .shift_k(shift_k), .fine_max(fine_max), .fine_d(fine_d), .fine_q(fine_q), .rail(rail));

  always #20 clk = ~clk;   // clk_ref, 25 MHz

  int checks = 0, fails = 0;
  longint acc = 0, acc_next = 0;
  int unsigned seed = 32'h1234_5678;

  function automatic int unsigned rnd();   // xorshift32, fixed seed
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  function automatic int kk();
    return 4 + ((shift_k > 3) ? 3 : int'(shift_k));
  endfunction

  function automatic longint model_next();
    longint top, f;
    int k;
    k   = kk();
    top = (longint'(fine_max) << k) + (longint'(1) << k) - 1;
    if (load) begin
      f = (fine_load > fine_max) ? fine_max : fine_load;
      return (f << k) + (longint'(1) << (k - 1));
    end
    if (step && late) return (acc >= top) ? top : acc + 1;
    if (step) return (acc == 0) ? 0 : acc - 1;
    return acc;
  endfunction

  function automatic int model_fine(input longint a);
    longint f;
    f = a >> kk();
    return (f > fine_max) ? fine_max : int'(f);
  endfunction

  task automatic expect_eq(input string what, input int got, input int want);
    checks++;
    if (got != want) begin
      fails++;
      if (fails <= 20) $display("tb_track: t=%0t %s = %0d, expected %0d", $time, what, got, want);
    end
  endtask

  // One period: inputs are set after the falling edge, checked before and after the rising edge.
  task automatic period(input logic l_load, input logic [7:0] l_fine, input logic l_step,
                        input logic l_late);
    @(negedge clk);
    load = l_load; fine_load = l_fine; step = l_step; late = l_late;
    #1;
    acc_next = model_next();
    expect_eq("fine_d", int'(fine_d), model_fine(acc_next));
    @(posedge clk);
    #1;
    acc = acc_next;
    expect_eq("fine_q", int'(fine_q), model_fine(acc));
    expect_eq("rail", int'(rail), int'(model_fine(acc) == 0 || model_fine(acc) >= fine_max));
    expect_eq("fine_q <= fine_max", int'(fine_q <= fine_max), 1);
  endtask

  int n_up, n_dn, half, f0, seg_len, p_late, i;

  initial begin
    #5;
    expect_eq("fine_q in reset", int'(fine_q), 0);
    expect_eq("fine_d in reset", int'(fine_d), 0);
    #50 rst_n = 1'b1;

    // ---- part 1: directed ----
    // After a preset F the first step up comes after 2^(k-1) late decisions, then every 2^k;
    // the first step down after 2^(k-1) + 1 early ones.
    i = 0;
    while (i < 4) begin
      shift_k = 3'(i);
      fine_max = 8'd196;
      half = 1 << (3 + i);
      period(1'b1, 8'd100, 1'b0, 1'b0);
      expect_eq("preset fine", int'(fine_q), 100);
      n_up = 0;
      while (fine_q == 8'd100 && n_up < 1000) begin period(1'b0, 8'd0, 1'b1, 1'b1); n_up++; end
      expect_eq("late decisions to the first step up", n_up, half);
      n_up = 0;
      while (fine_q == 8'd101 && n_up < 1000) begin period(1'b0, 8'd0, 1'b1, 1'b1); n_up++; end
      expect_eq("late decisions a step up", n_up, 2 * half);
      period(1'b1, 8'd100, 1'b0, 1'b0);
      n_dn = 0;
      while (fine_q == 8'd100 && n_dn < 1000) begin period(1'b0, 8'd0, 1'b1, 1'b0); n_dn++; end
      expect_eq("early decisions to the first step down", n_dn, half + 1);
      i++;
    end
    // Shift values above 3 act as k = 7.
    shift_k = 3'd6;
    period(1'b1, 8'd50, 1'b0, 1'b0);
    n_up = 0;
    while (fine_q == 8'd50 && n_up < 1000) begin period(1'b0, 8'd0, 1'b1, 1'b1); n_up++; end
    expect_eq("late decisions to the first step up, shift_k 6", n_up, 64);
    // Rails: a preset above the rail loads the rail; 600 late decisions stay there; 2^k early
    // decisions leave it by one.
    shift_k = 3'd0;
    fine_max = 8'd10;
    period(1'b1, 8'd200, 1'b0, 1'b0);
    expect_eq("preset above the rail", int'(fine_q), 10);
    i = 0;
    while (i < 600) begin period(1'b0, 8'd0, 1'b1, 1'b1); i++; end
    expect_eq("held at the top rail", int'(fine_q), 10);
    expect_eq("rail flag at the top", int'(rail), 1);
    i = 0;
    while (i < 15) begin period(1'b0, 8'd0, 1'b1, 1'b0); i++; end
    expect_eq("15 early decisions from the top", int'(fine_q), 10);
    period(1'b0, 8'd0, 1'b1, 1'b0);
    expect_eq("16 early decisions from the top", int'(fine_q), 9);
    period(1'b1, 8'd0, 1'b0, 1'b0);
    i = 0;
    while (i < 600) begin period(1'b0, 8'd0, 1'b1, 1'b0); i++; end
    expect_eq("held at the bottom rail", int'(fine_q), 0);
    expect_eq("rail flag at the bottom", int'(rail), 1);
    i = 0;
    while (i < 16) begin period(1'b0, 8'd0, 1'b1, 1'b1); i++; end
    expect_eq("16 late decisions from the bottom", int'(fine_q), 1);
    expect_eq("rail flag off the rails", int'(rail), 0);
    // Step low holds the accumulator.
    f0 = int'(fine_q);
    i = 0;
    while (i < 100) begin period(1'b0, 8'd0, 1'b0, 1'b1); i++; end
    expect_eq("step low holds", int'(fine_q), f0);

    // ---- part 2: random segments ----
    i = 0;
    seg_len = 0;
    p_late = 50;
    while (i < 40000) begin
      if (seg_len == 0) begin
        seg_len = 50 + int'(rnd() % 600);
        case (rnd() % 6)
          0: p_late = 0;
          1: p_late = 100;
          2: p_late = 90;
          3: p_late = 10;
          default: p_late = 50;
        endcase
        if (rnd() % 3 == 0) shift_k = 3'(rnd() % 8);     // sometimes without a preset
        if (rnd() % 2 == 0) begin
          fine_max = (rnd() % 4 == 0) ? 8'(1 + rnd() % 12) : 8'(150 + rnd() % 106);
          period(1'b1, 8'(rnd()), 1'b0, 1'b0);
        end
      end
      period(1'b0, 8'd0, (rnd() % 20) != 0, int'(rnd() % 100) < p_late);
      seg_len--;
      i++;
    end

    $display("tb_track: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
