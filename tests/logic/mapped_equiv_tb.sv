`timescale 1ns / 1ps

module mapped_equiv_tb;

  localparam real Period = 48.828125;
  localparam int Cycles = 16 * 200;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  int   mismatches = 0;
  int   compared = 0;

  wire [3:0] b_rtl, b_gates, code_rtl, code_gates;
  wire [15:1] up_rtl, up_gates, dn_rtl, dn_gates;
  wire [10:0] ctl_rtl, ctl_gates;

  eupnix_ctrl rtl (
      .clk, .pd, .cmp,
      .samp(ctl_rtl[0]), .b(b_rtl), .cmpclk(ctl_rtl[1]), .rs(ctl_rtl[2]), .integ(ctl_rtl[3]),
      .rsttop(ctl_rtl[4]), .irst(ctl_rtl[5]), .boost(ctl_rtl[6]), .dump(ctl_rtl[7]),
      .up(up_rtl), .dn(dn_rtl), .code(code_rtl), .valid(ctl_rtl[8]), .ready(ctl_rtl[9])
  );

  eupnix_ctrl_gates gates (
      .clk, .pd, .cmp,
      .samp(ctl_gates[0]), .b(b_gates), .cmpclk(ctl_gates[1]), .rs(ctl_gates[2]), .integ(ctl_gates[3]),
      .rsttop(ctl_gates[4]), .irst(ctl_gates[5]), .boost(ctl_gates[6]), .dump(ctl_gates[7]),
      .up(up_gates), .dn(dn_gates), .code(code_gates), .valid(ctl_gates[8]), .ready(ctl_gates[9])
  );

  assign ctl_rtl[10] = 1'b0;
  assign ctl_gates[10] = 1'b0;

  always #(Period / 2) clk = ~clk;

  // comparator decisions from a fixed seed, changing away from the clock edges
  initial begin
    int seed = 7;
    forever begin
      #(Period / 4);
      cmp = $random(seed) & 1;
      #(3 * Period / 4);
    end
  end

  // power-down at several phases, the last one long enough for ready
  initial begin
    #1 pd = 1'b1;
    #(5.3 * Period) pd = 1'b0;
    #(16 * 50.6 * Period) pd = 1'b1;
    #(3.7 * Period) pd = 1'b0;
    #(16 * 3.4 * Period) pd = 1'b1;
    #(0.6 * Period) pd = 1'b0;
  end

  // outputs compared late in each half period, once the unit delays have settled
  always @(clk) begin
    #(0.4 * Period);
    compared++;
    if ({ctl_rtl, b_rtl, up_rtl, dn_rtl, code_rtl} !== {ctl_gates, b_gates, up_gates, dn_gates, code_gates}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("mismatch at %0.1f ns: rtl %b %h %h %h %h, gates %b %h %h %h %h", $realtime,
                 ctl_rtl, b_rtl, up_rtl, dn_rtl, code_rtl, ctl_gates, b_gates, up_gates, dn_gates, code_gates);
    end
  end

  initial begin
    #(Cycles * Period);
    if (ctl_rtl[9] !== 1'b1) begin
      $display("ready never rose in the RTL; the run is too short to compare");
      mismatches++;
    end
    $display("%0d comparisons, %0d mismatches", compared, mismatches);
    if (mismatches == 0) $display("MAPPED EQUAL");
    $finish;
  end

endmodule
