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

  logic        clk_run;
  logic        clk_decode;
  logic        clk_decide;
  logic        clk_code;
  logic        clk_count;
  logic [3:0]  phase;
  logic [15:0] period;
  logic        precharge;
  logic        compare;
  logic [5:0]  samples;
  logic        released;
  logic        boosted;
  logic [3:0]  pointer;
  logic [4:0]  pointer_sum;
  logic        wrapped;
  logic [3:0]  pointer_next;

  // clock gated at the port, ahead of any buffer
  eupnix_clock_gate port_gate (
      .clk(clk),
      .enable(~pd),
      .gclk(clk_run)
  );

  // phase counter, Gray coded so that one bit changes an edge
  function automatic logic [3:0] gray(logic [3:0] count);
    return count ^ (count >> 1);
  endfunction

  function automatic logic [3:0] binary(logic [3:0] value);
    for (int k = 2; k >= 0; k--) value[k] = value[k] ^ value[k+1];
    return value;
  endfunction

  always_ff @(posedge clk_run or posedge pd)
    if (pd) phase <= 4'd0;
    else phase <= gray(binary(phase) + 4'd1);

  always_comb
    for (int p = 0; p < 16; p++) period[p] = phase == gray(4'(p));

  // every register but the phase counter is clocked only on the edges where it may change, so its
  // next value below is written for those edges alone. The edge out of period 0 is among the
  // decode edges because samp rises there after power-down.
  eupnix_clock_gate decode_gate (
      .clk(clk_run),
      .enable(period[0] | period[3] | period[7] | period[8] | period[10] | period[13] | period[14] | period[15]),
      .gclk(clk_decode)
  );

  eupnix_clock_gate decide_gate (
      .clk(clk_run),
      .enable(period[4] | period[5] | period[6] | period[7] | period[13]),
      .gclk(clk_decide)
  );

  // the once-a-sample gates run from the decode clock, whose edges include theirs
  eupnix_clock_gate code_gate (
      .clk(clk_decode),
      .enable(period[7]),
      .gclk(clk_code)
  );

  eupnix_clock_gate count_gate (
      .clk(clk_decode),
      .enable(period[15]),
      .gclk(clk_count)
  );

  // phase decode, registered so that no switch sees a glitch
  always_ff @(posedge clk_decode or posedge pd)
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
      samp      <= period[15] | period[0];
      compare   <= period[3];
      rs        <= period[8];
      integ     <= period[10];
      rsttop    <= period[13] | period[14];
      dump      <= period[14] | period[15];
      precharge <= period[7] | period[8] | period[10];
      valid     <= period[7];
    end

  // comparator strobe in the low half of each decision period
  assign cmpclk = compare & ~clk_run;

  // successive approximation, MSB first
  always_ff @(posedge clk_decide or posedge pd)
    if (pd) b <= 4'b1000;
    else
      case (1'b1)
        period[4]: b <= {cmp, 3'b100};
        period[5]: b <= {b[3], cmp, 2'b10};
        period[6]: b <= {b[3:2], cmp, 1'b1};
        period[7]: b <= {b[3:1], cmp};
        default: b <= 4'b1000;
      endcase

  // output code and the count of samples since power-down
  always_ff @(posedge clk_code or posedge pd)
    if (pd) code <= 4'd0;
    else code <= {b[3:1], cmp};

  always_ff @(posedge clk_count or posedge pd)
    if (pd) samples <= 6'd0;
    else if (samples != ReadySamples[5:0]) samples <= samples + 6'd1;

  always_ff @(posedge clk_count or posedge pd)
    if (pd) begin
      released <= 1'b0;
      boosted  <= 1'b0;
      ready    <= 1'b0;
    end else begin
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
  always_ff @(posedge clk_count or posedge pd)
    if (pd) pointer <= 4'd0;
    else pointer <= pointer_next;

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
