`timescale 1ns / 1ps

// vlnggen reorders named ports and d_cosim takes the first node of a list as
// the vector's MSB, so the logic is reached through vectors concatenated in
// the order the deck lists them. The shim tests bits with a 32-bit shift, so
// the outputs are split in two vectors of 24; the build checks their order.
module eupnix_ctrl_cosim (
    input  logic [2:0]  in,
    output logic [23:0] out_a,
    output logic [23:0] out_b
);

  logic        samp, cmpclk, rs, integ, rsttop, irst, boost, dump, valid, ready;
  logic [3:0]  b, code;
  logic [15:1] up, dn;

  eupnix_ctrl ctrl (
      .clk   (in[2]),
      .pd    (in[1]),
      .cmp   (in[0]),
      .samp  (samp),
      .b     (b),
      .cmpclk(cmpclk),
      .rs    (rs),
      .integ (integ),
      .rsttop(rsttop),
      .irst  (irst),
      .boost (boost),
      .dump  (dump),
      .up    (up),
      .dn    (dn),
      .code  (code),
      .valid (valid),
      .ready (ready)
  );

  assign {out_a, out_b} = {samp, b, cmpclk, rs, integ, rsttop, irst, boost, dump, up, dn, code, valid, ready};

endmodule
