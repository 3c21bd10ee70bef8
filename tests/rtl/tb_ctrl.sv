`timescale 1ns / 1ps
// tb_ctrl: rtl/posring_ctrl.sv, the logic that acts in the loop, against a model of its
// documented behaviour, edge by edge: reset and its two-flop release, the preset sequence
// (codes, then div_rstn, then run/inj_en/det_en together, these on falling edges, decisions
// counted from two periods after run), the tracking loop on decisions captured at the falling edge, the warm lock rule,
// an asynchronous reset in the middle of a run, out-of-range presets, a preset at a rail, and
// preset = 0 (waits with everything stopped). The encoder's expected lines come from
// tests/cases/enc_vectors.txt (+cases=PATH), the Python encoder's. In Icarus every output is
// also checked for unknown bits, from the first instant of reset on, with late and clk_pre
// unknown during reset. Prints "tb_ctrl: N checks, M failures".
module tb_ctrl;
  logic       clk_ref = 1'b0, clk_pre = 1'bx, rst_n, late = 1'bx, preset = 1'b1;
  logic [4:0] preset_band = 5'd10;
  logic [7:0] preset_fine = 8'd100;
  logic [2:0] shift_k = 3'd0;
  wire [23:0] ctrl;
  wire        inj_en, det_en, run, div_rstn, lock;
  wire [4:0]  band;
  wire [7:0]  fine;

  posring_ctrl dut (
      .clk_ref(clk_ref), .clk_pre(clk_pre), .rst_n(rst_n), .late(late), .preset(preset),
      .preset_band(preset_band), .preset_fine(preset_fine), .shift_k(shift_k), .ctrl(ctrl),
      .inj_en(inj_en), .det_en(det_en), .run(run), .div_rstn(div_rstn), .lock(lock),
      .band(band), .fine(fine));

  always #20 clk_ref = ~clk_ref;                       // 25 MHz
  initial begin
    #3;
    forever #6.667 clk_pre = (clk_pre === 1'b1) ? 1'b0 : 1'b1;   // 75 MHz, unknown at first
  end

  // ---- expected encoder lines ----
  logic [23:0] exp_ctrl [0:16][0:255];
  int          exp_max  [0:16];

  task automatic load_cases();
    int fd, n, b, f, fm;
    logic [23:0] c;
    string path, header;
    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/enc_vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("tb_ctrl: cannot open %s", path);
      $display("tb_ctrl: 0 checks, 1 failures");
      $finish;
    end
    n = $fgets(header, fd);
    if (n == 0) $display("tb_ctrl: %s is empty", path);
    while ($fscanf(fd, "%d %d %h %d\n", b, f, c, fm) == 4) begin
      exp_ctrl[b][f] = c;
      exp_max[b] = fm;
    end
    $fclose(fd);
  endtask

  // ---- the model ----
  int     r = 0;          // rising edges since rst_n rose
  bit     idle = 1;       // sequencer waiting for preset
  int     s = 0;          // edges since the codes loaded
  int     m_band = 0, m_fine = 0, m_k = 4;
  longint m_acc = 0;
  bit     m_div = 0, m_run = 0, m_track = 0, m_lock = 0;   // m_div, m_run: as decoded at the edge
  bit     o_div = 0, o_run = 0;   // div_rstn, run/inj_en/det_en: launched on the falling edge
  logic [23:0] m_ctrl = 0;
  bit     late_cap = 0;   // the decision, as the falling edge captured it
  bit     hist [0:99999];
  int     nd = 0, nl = 0;

  function automatic void model_reset();
    r = 0; idle = 1; s = 0; m_band = 0; m_fine = 0; m_acc = 0;
    m_div = 0; m_run = 0; m_track = 0; m_lock = 0; m_ctrl = 0; late_cap = 0; nd = 0; nl = 0;
    o_div = 0; o_run = 0;
  endfunction

  function automatic void model_edge();
    longint top;
    int     fmax, old_fine, run_len;
    bit     has0, has1;
    r++;
    if (r < 3) return;                         // the reset synchroniser
    m_k  = 4 + ((shift_k > 3) ? 3 : int'(shift_k));
    old_fine = m_fine;
    // lock detector: en is the tracking flag before this edge; rail from the fine word in force
    if (!m_track) begin
      nd = 0; nl = 0; m_lock = 0;
    end else begin
      hist[nd % 100000] = late_cap;
      nd++;
      if (late_cap) nl++;
      has0 = 0; has1 = 0;
      if (nd >= 8)
        for (int j = nd - 8; j < nd; j++) if (hist[j % 100000]) has1 = 1; else has0 = 1;
      run_len = 0;
      while (run_len < nd && run_len < 40 && hist[(nd - 1 - run_len) % 100000] == late_cap)
        run_len++;
      if (run_len > 16 || old_fine == 0 || old_fine >= exp_max[m_band]) m_lock = 0;
      else if (nl >= 2 && has0 && has1) m_lock = 1;
    end
    // sequencer and tracking loop
    if (idle) begin
      if (preset) begin
        idle   = 0;
        s      = 0;
        m_band = (preset_band > 16) ? 16 : int'(preset_band);
        fmax   = exp_max[m_band];
        m_acc  = (longint'((preset_fine > fmax) ? fmax : int'(preset_fine)) << m_k) +
                 (longint'(1) << (m_k - 1));
      end
    end else begin
      s++;
      if (m_track) begin
        fmax = exp_max[m_band];
        top  = (longint'(fmax) << m_k) + (longint'(1) << m_k) - 1;
        if (late_cap) m_acc = (m_acc >= top) ? top : m_acc + 1;
        else          m_acc = (m_acc == 0) ? 0 : m_acc - 1;
      end
    end
    m_fine  = int'(m_acc >> m_k);
    if (m_fine > exp_max[m_band]) m_fine = exp_max[m_band];
    m_ctrl  = exp_ctrl[m_band][m_fine];
    m_div   = !idle && s >= 1;
    m_run   = !idle && s >= 2;
    m_track = !idle && s >= 4;
  endfunction

  int checks = 0, fails = 0;

  task automatic expect_eq(input string what, input longint got, input longint want);
    checks++;
    if (got != want) begin
      fails++;
      if (fails <= 20)
        $display("tb_ctrl: t=%0t %s = %0h, expected %0h", $time, what, got, want);
    end
  endtask

  // Icarus 13's $isunknown misreads a concatenation (notes/rtl-icarus.md): it reads a variable.
  logic [41:0] all_out;
  assign all_out = {ctrl, inj_en, det_en, run, div_rstn, lock, band, fine};

  task automatic check_outputs(input string when);
    checks++;
    if ($isunknown(all_out)) begin
      fails++;
      if (fails <= 20)
        $display("tb_ctrl: t=%0t %s: unknown output bits: ctrl %b en %b%b%b%b lock %b band %b fine %b",
                 $time, when, ctrl, inj_en, det_en, run, div_rstn, lock, band, fine);
    end
    expect_eq({when, ": ctrl"}, ctrl, m_ctrl);
    expect_eq({when, ": band"}, band, m_band);
    expect_eq({when, ": fine"}, fine, m_fine);
    expect_eq({when, ": div_rstn"}, div_rstn, o_div);
    expect_eq({when, ": run"}, run, o_run);
    expect_eq({when, ": inj_en"}, inj_en, o_run);
    expect_eq({when, ": det_en"}, det_en, o_run);
    expect_eq({when, ": lock"}, lock, m_lock);
  endtask

  // The model follows the clock; outputs are checked 1 ns after each rising edge.
  always @(negedge clk_ref) begin
    if (rst_n === 1'b1) begin
      late_cap = (late === 1'b1);
      if (r >= 2) begin            // the synchroniser has released these flops
        o_div = m_div;
        o_run = m_run;
      end
      #1 check_outputs("falling edge");
    end
  end
  always @(posedge clk_ref) begin
    if (rst_n === 1'b1) begin
      model_edge();
      #1 check_outputs("edge");
    end
  end
  always @(negedge rst_n) begin
    model_reset();
    #0.5 check_outputs("asynchronous reset");
  end

  // ---- decisions: `late` changes 2 ns after a rising edge, as the detector's does ----
  int k_edge = 0;                     // rising edges since rst_n rose, for the stimulus
  always @(posedge clk_ref) k_edge = (rst_n === 1'b1) ? k_edge + 1 : 0;

  task automatic decide(input logic v, input int n);
    int i;
    i = 0;
    while (i < n) begin
      @(posedge clk_ref);
      #2 late = v;
      i++;
    end
  endtask

  task automatic alternate(input int n);
    int i;
    i = 0;
    while (i < n) begin
      @(posedge clk_ref);
      #2 late = ~late;
      i++;
    end
  endtask

  int  i, n_lock_hi;
  bit  seen_run_before_div;

  initial begin
    rst_n = 1'b0;                 // from unknown: the flops see a falling edge at t = 0
    load_cases();
    // ---- reset: outputs known and zero with late and clk_pre unknown ----
    #1 check_outputs("reset at t=1");
    #100 check_outputs("reset at t=101");

    // ---- run 1: preset band 10, fine 100, k = 4 ----
    @(negedge clk_ref);
    #3 rst_n = 1'b1;
    late = 1'b1;                  // start-up decisions: late, which must not be counted
    // the codes appear at the third rising edge after rst_n rises, div_rstn one edge later,
    // run, inj_en and det_en together one edge after that
    @(posedge clk_ref); #1 expect_eq("ctrl after one edge", ctrl, 0);
    @(posedge clk_ref); #1 expect_eq("ctrl after two edges", ctrl, 0);
    @(posedge clk_ref); #1 expect_eq("ctrl after three edges", ctrl, exp_ctrl[10][100]);
    expect_eq("div_rstn with the codes", div_rstn, 0);
    @(negedge clk_ref); #1 expect_eq("div_rstn half a period after the codes", div_rstn, 0);
    @(posedge clk_ref); #1 expect_eq("div_rstn one edge after the codes", div_rstn, 0);
    @(negedge clk_ref); #1 expect_eq("div_rstn on the falling edge after that", div_rstn, 1);
    expect_eq("run with div_rstn", run, 0);
    @(posedge clk_ref); #1 expect_eq("run at the next rising edge", run, 0);
    @(negedge clk_ref); #1 expect_eq("run, inj_en, det_en together on the falling edge",
                                     {run, inj_en, det_en}, 3'b111);
    // two periods of start-up decisions (late), then 100 counted late decisions
    @(posedge clk_ref); #1;
    @(posedge clk_ref); #1 expect_eq("fine before counting", fine, 100);
    decide(1'b1, 99);             // with the one already set: decisions of 100 edges late
    @(posedge clk_ref); #1;
    // 101 late decisions counted (edges 5 to 105 after the load): acc = 100*16 + 8 + 101 -> 106
    @(posedge clk_ref); #1 expect_eq("fine after 100 late decisions, k = 4", fine, 106);
    decide(1'b0, 120);
    alternate(60);
    expect_eq("lock after alternation", lock, 1);
    decide(late, 20);             // a run: lock falls at the 17th
    expect_eq("lock after a run of 20", lock, 0);
    alternate(40);
    expect_eq("lock again after alternation", lock, 1);

    // ---- run 2: asynchronous reset mid-run, presets out of range, k = 7 ----
    @(negedge clk_ref);
    #7 rst_n = 1'b0;              // checked 0.5 ns later by the reset monitor
    late = 1'bx;
    preset_band = 5'd23;          // acts as 16
    preset_fine = 8'd255;         // the largest word: at or above band 16's rail (a table sums to 255 at most), loads the rail
    shift_k = 3'd5;               // acts as k = 7
    #200;
    @(negedge clk_ref);
    rst_n = 1'b1;
    late = 1'b0;
    decide(1'b0, 8);
    alternate(80);
    expect_eq("band from preset 23", band, 16);
    expect_eq("fine from preset 255", fine, exp_max[16]);
    expect_eq("no lock at the rail", lock, 0);
    decide(1'b0, 200);            // leaves the rail after 2^(k-1)+1 = 65 early decisions
    alternate(40);
    expect_eq("lock off the rail", lock, 1);

    // ---- run 3: preset = 0 waits with everything stopped ----
    @(negedge clk_ref);
    rst_n = 1'b0;
    preset = 1'b0;
    preset_band = 5'd3;
    preset_fine = 8'd20;
    shift_k = 3'd1;
    #100;
    @(negedge clk_ref);
    rst_n = 1'b1;
    alternate(50);
    expect_eq("preset 0: ring stopped", {run, inj_en, det_en, div_rstn}, 0);
    expect_eq("preset 0: no codes", ctrl, 0);
    @(negedge clk_ref);
    preset = 1'b1;                // the sequence starts from the next edge
    alternate(60);
    expect_eq("preset 1 later: band", band, 3);
    expect_eq("preset 1 later: running", {run, inj_en, det_en, div_rstn}, 4'b1111);
    expect_eq("preset 1 later: lock", lock, 1);

    $display("tb_ctrl: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
