  // posring_ctrl with its inputs held in variables, and its APB access. The bench declares rst_n
  // itself, because the benches start it at different levels.
  logic        clk_ref = 1'b0, clk_pre = 1'b0, late = 1'b0, standby = 1'b0;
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

  task automatic apb(input bit write, input logic [7:0] addr, input logic [31:0] data,
                     output logic [31:0] rdata, output logic err);
    @(posedge clk_ref) #1;
    psel = 1'b1; pwrite = write; paddr = addr; pwdata = data; penable = 1'b0;
    @(posedge clk_ref) #1;
    penable = 1'b1;
    @(negedge clk_ref);
    while (!pready) @(negedge clk_ref);
    rdata = prdata;
    err   = pslverr;
    @(posedge clk_ref) #1;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask
