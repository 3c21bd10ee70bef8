`timescale 1ns / 1ps
// tb_decisions: the lines that posring_ctrl drives after each decision of a recorded stream, from
// the N = 24 preset start, clk_pre at 75 MHz. With +record it prints them; with +golden=PATH it
// holds them to that file, the same run on the logic before the decision selected between
// precomputed words, and prints "tb_decisions: N checks, M failures".
module tb_decisions;
  import posring_pkg::*;

  localparam int BAND = 13, FINE = 186;

  logic        clk_ref = 1'b0, clk_pre = 1'b0, rst_n = 1'b0, late = 1'b0, standby = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire  [LINES-1:0]     ctrl;
  wire  [BAND_BITS-1:0] band;
  wire  [FINE_BITS-1:0] fine;
  wire         pready, pslverr, inj_en, det_en, run, div_rstn, lock, cal_fail, ref_lost;

  posring_ctrl dut (
      .clk_ref(clk_ref), .clk_pre(clk_pre), .rst_n(rst_n), .late(late), .standby(standby),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr), .ctrl(ctrl), .inj_en(inj_en),
      .det_en(det_en), .run(run), .div_rstn(div_rstn), .lock(lock), .cal_fail(cal_fail),
      .ref_lost(ref_lost), .band(band), .fine(fine));

  always #20 clk_ref = ~clk_ref;

  initial forever begin
    if (run && div_rstn) #6.667 clk_pre = ~clk_pre;
    else begin
      clk_pre = 1'b0;
      #1;
    end
  end

  // the stream
  int stream [$];
  int fd, v, code, next = 0;
  string path, text;

  initial begin
    if (!$value$plusargs("stream=%s", path)) path = "tests/cases/decisions_tt.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("tb_decisions: cannot open %s", path);
      $display("tb_decisions: 0 checks, 1 failures");
      $finish;
    end
    while (!$feof(fd)) begin
      code = $fgets(text, fd);
      if (code > 0 && text.substr(0, 0) != "#" && $sscanf(text, "%d", v) == 1) stream.push_back(v);
    end
    $fclose(fd);
  end

  // the decision moves just after the reference's rise and is taken on its fall
  int period = -1;
  always @(posedge clk_ref) begin
    if (det_en && run && next < stream.size()) begin
      period <= next;
      late   <= #2 (stream[next] != 0);
      next   <= next + 1;
    end else begin
      late <= #2 1'b0;
    end
  end

  task automatic apb_write(input logic [7:0] addr, input logic [31:0] data);
    @(posedge clk_ref) #1;
    psel = 1'b1; pwrite = 1'b1; paddr = addr; pwdata = data; penable = 1'b0;
    @(posedge clk_ref) #1;
    penable = 1'b1;
    @(negedge clk_ref);
    while (!pready) @(negedge clk_ref);
    @(posedge clk_ref) #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // the lines one nanosecond after every clk_pre edge, with the decision in force
  bit   record, check;
  int   gd, checks = 0, fails = 0, after_late = 0, after_early = 0, miss_late = 0, miss_early = 0;
  int   g_period, g_late;
  logic [LINES-1:0] g_ctrl;
  string golden, line;

  always @(posedge clk_pre) begin
    #1;
    if (period >= 0) begin
      if (record) $display("%0d %0d %06h", period, stream[period], ctrl);
      if (check) begin
        code = 0;
        while (code == 0 && !$feof(gd)) begin
          if ($fgets(line, gd) > 0 && line.substr(0, 0) != "#")
            code = $sscanf(line, "%d %d %h", g_period, g_late, g_ctrl);
        end
        checks++;
        if (stream[period]) after_late++;
        else after_early++;
        if (code != 3 || g_period != period || g_late != stream[period] || g_ctrl !== ctrl) begin
          fails++;
          if (stream[period]) miss_late++;
          else miss_early++;
          if (fails <= 10)
            $display("tb_decisions: FAIL decision %0d (%s): lines %06h, expected %06h", period,
                     stream[period] ? "late" : "early", ctrl, g_ctrl);
        end
      end
    end
  end

  initial begin
    record = $test$plusargs("record");
    check  = $value$plusargs("golden=%s", golden);
    if (check) begin
      gd = $fopen(golden, "r");
      if (gd == 0) begin
        $display("tb_decisions: cannot open %s", golden);
        $display("tb_decisions: 0 checks, 1 failures");
        $finish;
      end
    end
    #95 rst_n = 1'b1;
    apb_write(8'h04, 32'd24);
    apb_write(8'h10, (32'd1 << 24) | (32'(FINE) << 8) | 32'(BAND));
    apb_write(8'h00, 32'h3);
    wait (next == stream.size());
    repeat (4) @(posedge clk_ref);
    if (check) begin
      $display("tb_decisions: %0d samples after a late decision, %0d after an early one, %0d and %0d differ",
               after_late, after_early, miss_late, miss_early);
      $display("tb_decisions: %0d checks, %0d failures", checks, fails);
    end
    $finish;
  end
endmodule
