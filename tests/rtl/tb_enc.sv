`timescale 1ns / 1ps
// the encoder against benches/lib/posring_enc.py over every band and fine word, and the band words
// above the top band, which the encoder takes as the top band; the encoder of w + 1 below each rail
module tb_enc;
  import posring_pkg::*;

  localparam int WORDS = 2 ** FINE_BITS;
  localparam int ABOVE = 2 ** BAND_BITS - BANDS;

  logic [BAND_BITS-1:0] band;
  logic [FINE_BITS-1:0] fine;
  logic [LINES-1:0]     ctrl, ctrl_next;
  logic [FINE_BITS-1:0] fine_max, fine_max_q, fine_max_code;

  posring_enc dut (.band(band), .fine(fine), .ctrl(ctrl));
  posring_enc #(.NEXT(1'b1)) dut_next (.band(band), .fine(fine), .ctrl(ctrl_next));
  posring_rail u_rail (
      .clk(1'b0), .rst_n(1'b1), .band_code(band), .band_next(band), .lookup(1'b1),
      .fine_max(fine_max), .fine_max_q(fine_max_q), .fine_max_code(fine_max_code));

  logic [LINES-1:0]     exp_ctrl [0:BANDS-1][0:WORDS-1];
  logic [FINE_BITS-1:0] exp_max  [0:BANDS-1];
  int                   loaded [0:BANDS-1];
  int fd, n, b, f, fm, checks, fails, rows, bb, ff, eb;
  logic [LINES-1:0] c;
  string path, header;

  initial begin
    checks = 0; fails = 0; rows = 0;
    for (int i = 0; i < BANDS; i++) loaded[i] = 0;
    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/enc_vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("tb_enc: cannot open %s", path);
      $display("tb_enc: 0 checks, 1 failures");
      $finish;
    end
    n = $fgets(header, fd);             // the header line; n is used so that the call stays
    if (n == 0 || header.substr(0, 0) != "#") begin
      $display("tb_enc: %s has no header line", path);
      fails++;
    end
    while ($fscanf(fd, "%d %d %h %d\n", b, f, c, fm) == 4) begin
      if (b < 0 || b >= BANDS || f < 0 || f >= WORDS || fm < 0 || fm >= WORDS) begin
        $display("tb_enc: %s: row %0d %0d %h %0d is outside %0d bands of %0d-bit words", path, b, f, c, fm,
                 BANDS, FINE_BITS);
        fails++;
      end else begin
        exp_ctrl[b][f] = c;
        exp_max[b] = FINE_BITS'(fm);
        loaded[b]++;
      end
      rows++;
    end
    $fclose(fd);
    for (int i = 0; i < BANDS; i++) begin
      if (loaded[i] != WORDS) begin
        $display("tb_enc: %s holds %0d rows for band %0d, not %0d", path, loaded[i], i, WORDS);
        fails++;
      end
    end
    // One flat loop a sweep (Verilator 5.046 loses updates made after a delay inside nested
    // loops: notes/rtl-verilator-nested-loops.md).
    for (int i = 0; i < BANDS * WORDS + ABOVE * 16; i++) begin
      if (i < BANDS * WORDS) begin
        bb = i / WORDS;
        ff = i % WORDS;
        eb = bb;
      end else begin
        bb = BANDS + (i - BANDS * WORDS) / 16;
        ff = ((i - BANDS * WORDS) % 16) * (WORDS / 16 + 1);
        eb = BAND_TOP;
      end
      band = BAND_BITS'(bb);
      fine = FINE_BITS'(ff);
      #1;
      checks++;
      if (ctrl !== exp_ctrl[eb][ff] || fine_max !== exp_max[eb]) begin
        fails++;
        if (fails <= 10)
          $display("tb_enc: band %0d fine %0d: ctrl %h fine_max %0d, expected %h %0d",
                   bb, ff, ctrl, fine_max, exp_ctrl[eb][ff], exp_max[eb]);
      end
      if (ff < int'(exp_max[eb])) begin
        checks++;
        if (ctrl_next !== exp_ctrl[eb][ff + 1]) begin
          fails++;
          if (fails <= 10)
            $display("tb_enc: band %0d fine %0d: the encoder of w + 1 gives %h, expected %h",
                     bb, ff, ctrl_next, exp_ctrl[eb][ff + 1]);
        end
      end
    end
    $display("tb_enc: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
