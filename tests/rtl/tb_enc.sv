`timescale 1ns / 1ps
// tb_enc: rtl/posring_enc.sv against benches/lib/posring_enc.py over every band and fine word
// (tests/cases/enc_vectors.txt, written by tests/rtl/gen_enc_cases.py), and bands 17..31, which
// the encoder takes as band 16. Run with +cases=PATH. Prints "tb_enc: N checks, M failures".
module tb_enc;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [23:0] ctrl;
  logic [7:0]  fine_max;

  posring_enc dut (.band(band), .fine(fine), .ctrl(ctrl), .fine_max(fine_max));

  logic [23:0] exp_ctrl [0:16][0:255];
  logic [7:0]  exp_max  [0:16];
  int          loaded [0:16];
  int fd, n, b, f, fm, checks, fails, rows, bb, ff, eb;
  logic [23:0] c;
  string path, header;

  initial begin
    checks = 0; fails = 0; rows = 0;
    for (int i = 0; i < 17; i++) loaded[i] = 0;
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
      exp_ctrl[b][f] = c;
      exp_max[b] = 8'(fm);
      loaded[b]++;
      rows++;
    end
    $fclose(fd);
    for (int i = 0; i < 17; i++) begin
      if (loaded[i] != 256) begin
        $display("tb_enc: %s holds %0d rows for band %0d, not 256", path, loaded[i], i);
        fails++;
      end
    end
    // One flat loop a sweep (Verilator 5.046 loses updates made after a delay inside nested
    // loops: notes/rtl-verilator-nested-loops.md).
    for (int i = 0; i < 17 * 256 + 15 * 16; i++) begin
      if (i < 17 * 256) begin
        bb = i / 256;
        ff = i % 256;
        eb = bb;
      end else begin
        bb = 17 + (i - 17 * 256) / 16;     // bands 17..31 act as band 16
        ff = ((i - 17 * 256) % 16) * 17;
        eb = 16;
      end
      band = 5'(bb);
      fine = 8'(ff);
      #1;
      checks++;
      if (ctrl !== exp_ctrl[eb][ff] || fine_max !== exp_max[eb]) begin
        fails++;
        if (fails <= 10)
          $display("tb_enc: band %0d fine %0d: ctrl %h fine_max %0d, expected %h %0d",
                   bb, ff, ctrl, fine_max, exp_ctrl[eb][ff], exp_max[eb]);
      end
    end
    $display("tb_enc: %0d checks, %0d failures", checks, fails);
    $finish;
  end
endmodule
