`timescale 1ns / 1ps
// posring_cosim: posring_ctrl for ngspice's d_cosim, with one input and one output vector.
//
// ngspice's Verilator shim (vlnggen) takes the ports in the order that Verilator lists them,
// which is not the order of the source, so every signal travels in one vector each way.
// d_cosim's port list takes each vector from its top bit down: the first node of the input
// list is din[20], the first of the output list is dout[41].
//
//   din  bit   signal            dout bit   signal
//   20         clk_ref           41..18     ctrl[23:0] (C23 at bit 41 .. C0 at bit 18)
//   19         clk_pre           17         inj_en
//   18         rst_n             16         det_en
//   17         late              15         run
//   16         preset            14         div_rstn
//   15..11     preset_band[4:0]  13         lock
//   10..3      preset_fine[7:0]  12..8      band[4:0]
//   2..0       shift_k[2:0]      7..0       fine[7:0]
//
// So the d_cosim instance reads, in order:
//   [clk_ref clk_pre rst_n late preset pb4 pb3 pb2 pb1 pb0 pf7 .. pf0 sk2 sk1 sk0]
//   [c23 c22 .. c0 inj_en det_en run div_rstn lock b4 .. b0 f7 .. f0]
module posring_cosim (
    input  logic [20:0] din,
    output logic [41:0] dout
);

  posring_ctrl u_ctrl (
      .clk_ref     (din[20]),
      .clk_pre     (din[19]),
      .rst_n       (din[18]),
      .late        (din[17]),
      .preset      (din[16]),
      .preset_band (din[15:11]),
      .preset_fine (din[10:3]),
      .shift_k     (din[2:0]),
      .ctrl        (dout[41:18]),
      .inj_en      (dout[17]),
      .det_en      (dout[16]),
      .run         (dout[15]),
      .div_rstn    (dout[14]),
      .lock        (dout[13]),
      .band        (dout[12:8]),
      .fine        (dout[7:0])
  );

endmodule
