`timescale 1ns / 1ps

module reset_probe (
    input  logic        clk,
    input  logic        pd,
    input  logic        cmp,
    output logic [47:0] outputs
);

  logic        samp, cmpclk, rs, integ, rsttop, irst, boost, dump, valid, ready;
  logic [3:0]  b, code;
  logic [15:1] up, dn;

  eupnix_ctrl dut (
      .clk, .pd, .cmp, .samp, .b, .cmpclk, .rs, .integ, .rsttop, .irst, .boost, .dump,
      .up, .dn, .code, .valid, .ready
  );

  assign outputs = {samp, b, cmpclk, rs, integ, rsttop, irst, boost, dump, up, dn, code, valid, ready};

endmodule

module logic_reset;

  localparam real Period = 48.828125;
  localparam real Start = 10.0;
  localparam int Instances = 3;
  localparam int Bits = 48;

  string output_names[Bits];
  string instance_names[Instances] = '{"clock running", "clock stopped low", "clock stopped high"};

  // no initial values: registers, latches and inputs start unknown
  logic pd;
  logic cmp;
  logic [Instances-1:0] clk;
  logic [Instances-1:0] running = '0;
  wire [Bits-1:0] outputs[Instances];
  logic [Bits-1:0] unknown[Instances];
  int checks = 0;
  int seed = 3;

  reset_probe running_clock (.clk(clk[0]), .pd, .cmp, .outputs(outputs[0]));
  reset_probe stopped_low (.clk(clk[1]), .pd, .cmp, .outputs(outputs[1]));
  reset_probe stopped_high (.clk(clk[2]), .pd, .cmp, .outputs(outputs[2]));

  // clock edges on a grid of half periods from Start, checks halfway between them
  initial begin
    #(Start);
    forever begin
      #(Period / 2);
      for (int i = 0; i < Instances; i++) if (running[i]) clk[i] = ~clk[i];
    end
  end

  task automatic check_known(input string when);
    for (int i = 0; i < Instances; i++)
      for (int j = 0; j < Bits; j++) begin
        checks++;
        if (outputs[i][j] !== 1'b0 && outputs[i][j] !== 1'b1 && !unknown[i][j]) begin
          unknown[i][j] = 1'b1;
          $display("unknown: %s is %b with the %s, %s, at %0.1f ns", output_names[j], outputs[i][j],
                   instance_names[i], when, $realtime);
        end
      end
  endtask

  task automatic check_half_periods(input int count, input string when);
    repeat (count) begin
      #(Period / 2);
      check_known(when);
    end
  endtask

  initial begin
    output_names[47] = "samp";
    for (int j = 0; j < 4; j++) output_names[43+j] = $sformatf("b[%0d]", j);
    output_names[42] = "cmpclk";
    output_names[41] = "rs";
    output_names[40] = "integ";
    output_names[39] = "rsttop";
    output_names[38] = "irst";
    output_names[37] = "boost";
    output_names[36] = "dump";
    for (int k = 1; k <= 15; k++) output_names[20+k] = $sformatf("up[%0d]", k);
    for (int k = 1; k <= 15; k++) output_names[5+k] = $sformatf("dn[%0d]", k);
    for (int j = 0; j < 4; j++) output_names[2+j] = $sformatf("code[%0d]", j);
    output_names[1] = "valid";
    output_names[0] = "ready";
    for (int i = 0; i < Instances; i++) unknown[i] = '0;

    // pd asserted with one clock starting and two held
    #(Start);
    pd = 1'b1;
    clk = 3'b100;
    running = 3'b001;
    #1 check_known("just after pd rose");
    #(Period / 4 - 1);
    check_half_periods(8, "pd held");

    // every clock stopped
    running = 3'b000;
    check_half_periods(4, "pd held, every clock stopped");

    // every clock running in power-down
    running = 3'b111;
    check_half_periods(4, "pd held, every clock running");

    // release, with the comparator answering, for more samples than ready needs
    #(Period / 8);
    pd = 1'b0;
    cmp = 1'b0;
    #(3 * Period / 8);
    repeat (2 * 16 * 40) begin
      check_known("after pd fell");
      #(Period / 8);
      cmp = $random(seed) & 1;
      #(3 * Period / 8);
    end

    $display("%0d output bits checked", checks);
    for (int i = 0; i < Instances; i++) $display("%s: %0d output bits unknown", instance_names[i], $countones(unknown[i]));
    $display("unknown_outputs = %0d", $countones(unknown[0]) + $countones(unknown[1]) + $countones(unknown[2]));
    $finish(0);
  end

endmodule
