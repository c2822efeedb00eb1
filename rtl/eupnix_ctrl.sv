`timescale 1ns / 1ps

module eupnix_ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic        cmp,
    output logic        samp,
    output logic [3:0]  b,
    output logic        cmpclk,
    output logic        rs,
    output logic        integ,
    output logic        rsttop,
    output logic        irst,
    output logic        boost,
    output logic        dump,
    output logic [15:1] up,
    output logic [15:1] dn,
    output logic [3:0]  code,
    output logic        valid,
    output logic        ready
);

  localparam int ResetSamples = 12;
  localparam int BoostSamples = 4;
  localparam int ReadySamples = 32;

  logic       clk_run;
  logic       clk_sample;
  logic [3:0] phase;
  logic [3:0] phase_next;
  logic       precharge;
  logic       compare;
  logic [5:0] samples;
  logic       released;
  logic       boosted;
  logic [3:0] pointer;
  logic [4:0] pointer_sum;
  logic       wrapped;
  logic [3:0] pointer_next;

  // clock gated at the port, ahead of any buffer
  eupnix_clock_gate port_gate (
      .clk(clk),
      .enable(~pd),
      .gclk(clk_run)
  );

  // registers that change once a sample run on their own gated clock
  eupnix_clock_gate sample_gate (
      .clk(clk_run),
      .enable(phase == 4'd7 || phase == 4'd15),
      .gclk(clk_sample)
  );

  // phase counter
  assign phase_next = phase + 4'd1;

  always_ff @(posedge clk_run or posedge pd)
    if (pd) phase <= 4'd0;
    else phase <= phase_next;

  // phase decode, registered so that no switch sees a glitch
  always_ff @(posedge clk_run or posedge pd)
    if (pd) begin
      samp      <= 1'b0;
      compare   <= 1'b0;
      rs        <= 1'b0;
      integ     <= 1'b0;
      rsttop    <= 1'b0;
      dump      <= 1'b0;
      precharge <= 1'b0;
      valid     <= 1'b0;
    end else begin
      samp      <= phase_next <= 4'd3;
      compare   <= phase_next >= 4'd4 && phase_next <= 4'd7;
      rs        <= phase_next == 4'd9 || phase_next == 4'd10;
      integ     <= phase_next >= 4'd11 && phase_next <= 4'd13;
      rsttop    <= phase_next >= 4'd14;
      dump      <= phase_next == 4'd15 || phase_next == 4'd0;
      precharge <= phase_next >= 4'd8 && phase_next <= 4'd13;
      valid     <= phase_next == 4'd8;
    end

  // comparator strobe in the low half of each decision period
  assign cmpclk = compare & ~clk_run;

  // successive approximation, MSB first
  always_ff @(posedge clk_run or posedge pd)
    if (pd) b <= 4'b1000;
    else
      case (phase)
        4'd4: b <= {cmp, 3'b100};
        4'd5: b <= {b[3], cmp, 2'b10};
        4'd6: b <= {b[3:2], cmp, 1'b1};
        4'd7: b <= {b[3:1], cmp};
        4'd13: b <= 4'b1000;
        default: b <= b;
      endcase

  // output code and the count of samples since power-down
  always_ff @(posedge clk_sample or posedge pd)
    if (pd) code <= 4'd0;
    else if (phase == 4'd7) code <= {b[3:1], cmp};

  always_ff @(posedge clk_sample or posedge pd)
    if (pd) samples <= 6'd0;
    else if (phase == 4'd15 && samples != ReadySamples[5:0]) samples <= samples + 6'd1;

  always_ff @(posedge clk_sample or posedge pd)
    if (pd) begin
      released <= 1'b0;
      boosted  <= 1'b0;
      ready    <= 1'b0;
    end else if (phase == 4'd15) begin
      released <= released | (samples == ResetSamples[5:0] - 6'd1);
      boosted  <= boosted | (samples == BoostSamples[5:0] - 6'd1);
      ready    <= ready | (samples == ReadySamples[5:0] - 6'd1);
    end

  assign irst  = ~released;
  assign boost = ~boosted & ~pd;

  // data-weighted averaging of the feedback DAC's 15 units
  assign pointer_sum = {1'b0, pointer} + {1'b0, code};
  assign wrapped = pointer_sum >= 5'd15;
  assign pointer_next = wrapped ? 4'(pointer_sum - 5'd15) : pointer_sum[3:0];

  // the pointer moves after the precharge of periods 8 to 13 has used it, so
  // that each sample's run of units starts where the last one ended
  always_ff @(posedge clk_sample or posedge pd)
    if (pd) pointer <= 4'd0;
    else if (phase == 4'd15) pointer <= pointer_next;

  // unit k is up when k - 1 lies in the run from pointer to pointer_next, wrapped at 15
  always_comb
    for (int k = 1; k <= 15; k++) begin
      logic selected;
      if (wrapped) selected = 4'(k - 1) >= pointer || 4'(k - 1) < pointer_next;
      else selected = 4'(k - 1) >= pointer && 4'(k - 1) < pointer_next;
      up[k] = precharge & selected;
      dn[k] = precharge & ~selected;
    end

endmodule
