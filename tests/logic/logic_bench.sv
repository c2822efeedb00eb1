`timescale 1ns / 1ps

module logic_bench;

  localparam real Period = 48.828125;
  localparam int ResetSamples = 12;
  localparam int BoostSamples = 4;
  localparam int ReadySamples = 32;
  localparam int Window = 128;
  localparam int SinePeriod = 32;
  localparam int Released = 16;

  // check groups
  localparam int Phases = 0;
  localparam int Sar = 1;
  localparam int Units = 2;
  localparam int Pointer = 3;
  localparam int Usage = 4;
  localparam int Loop = 5;
  localparam int Counts = 6;
  localparam int PowerDown = 7;
  localparam int Gates = 8;
  localparam int Groups = 9;

  string group_names[Groups] = '{"phases", "sar", "units", "pointer", "usage", "loop", "counts", "power-down", "clock gates"};

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic clock_running = 1'b1;

  wire samp, cmpclk, rs, integ, rsttop, irst, boost, dump, valid, ready;
  wire [3:0] b, code;
  wire [15:1] up, dn;

  eupnix_ctrl dut (
      .clk, .pd, .cmp, .samp, .b, .cmpclk, .rs, .integ, .rsttop, .irst, .boost, .dump,
      .up, .dn, .code, .valid, .ready
  );

  int checked[Groups];
  int failed[Groups];
  int failures = 0;

  // own reference: period 16 stands for the time between pd falling and the first edge
  int period = Released;
  int samples = 0;
  int pointer = 0;
  logic [3:0] answer = 4'd0;
  logic [3:0] code_expected = 4'd0;

  // loop model in code units
  bit model = 1'b0;
  real dc = 7.5;
  real amplitude = 0.0;
  real input_code = 7.5;
  real integrator = 7.5;
  int model_samples = 0;
  int dac_count = 0;
  int sequence_index = 0;

  // averaging windows
  bit window_open = 1'b0;
  int window_samples = 0;
  int usage[15];
  int code_sum = 0;
  real error_sum = 0.0;

  // gated clocks and the periods whose first edge each one carries
  localparam int Decode = 0;
  localparam int Decide = 1;
  localparam int Code = 2;
  localparam int Count = 3;
  localparam int GatedClocks = 4;

  string gate_names[GatedClocks] = '{"clk_decode", "clk_decide", "clk_code", "clk_count"};
  logic [15:0] gate_periods[GatedClocks] = '{
      16'b1100_1011_0001_0011, 16'b0100_0001_1110_0000, 16'b0000_0001_0000_0000, 16'b0000_0000_0000_0001};
  realtime gated_edge[GatedClocks] = '{-1.0, -1.0, -1.0, -1.0};
  int gate_leaks = 0;

  always begin
    #(Period / 2);
    if (clock_running) clk = ~clk;
  end

  task automatic check(input int group, input string what, input logic [31:0] got, input logic [31:0] expected);
    checked[group]++;
    if (got !== expected) begin
      failed[group]++;
      failures++;
      if (failures <= 20)
        $display("fail: %s, %s at %0.1f ns, period %0d of sample %0d: got %0h, expected %0h", group_names[group], what,
                 $realtime, period, samples, got, expected);
    end
  endtask

  function automatic logic [3:0] quantize(real value);
    logic [3:0] result = 4'd0;
    for (int bit_index = 3; bit_index >= 0; bit_index--)
      if (value >= real'(result | (4'd1 << bit_index))) result = result | (4'd1 << bit_index);
    return result;
  endfunction

  function automatic logic [3:0] sequence_code(int index);
    return 4'((index * 7 + index / 16) % 16);
  endfunction

  function automatic logic [15:1] selection(int start, logic [3:0] count);
    logic [15:1] units;
    for (int k = 1; k <= 15; k++) units[k] = (k - 1 - start + 15) % 15 < count;
    return units;
  endfunction

  function automatic logic [3:0] expected_b(int p, logic [3:0] decided);
    case (p)
      5: return {decided[3], 3'b100};
      6: return {decided[3:2], 2'b10};
      7: return {decided[3:1], 1'b1};
      8, 9, 10, 11, 12, 13: return decided;
      default: return 4'b1000;
    endcase
  endfunction

  // bench state follows pd and the clock
  always @(posedge pd) begin
    period = Released;
    samples = 0;
    pointer = 0;
    answer = 4'd0;
    code_expected = 4'd0;
    integrator = 7.5;
    window_open = 1'b0;
  end

  always @(posedge clk)
    if (!pd) begin
      period = (period + 1) % 16;
      case (period)
        0: begin
          samples++;
          pointer = (pointer + answer) % 15;
        end
        1: begin
          input_code = dc + amplitude * $sin(2.0 * 3.14159265358979 * model_samples / SinePeriod);
          model_samples++;
          if (model) answer = quantize(integrator);
          else begin
            answer = sequence_code(sequence_index);
            sequence_index++;
          end
        end
        8: code_expected = answer;
        15:
        if (irst) integrator = 7.5;
        else integrator = integrator + input_code - dac_count;
        default: ;
      endcase
    end

  // comparator: answers on its strobe and holds until just after the decision edge
  always @(posedge cmpclk)
    if (model) cmp = integrator >= real'(b);
    else if (period >= 4 && period <= 7) cmp = answer[7-period];
    else cmp = ~cmp;

  always @(posedge clk) begin
    #(Period / 8);
    cmp = ~cmp;
  end

  // outputs checked in the middle of each half period
  always @(posedge clk) begin
    #(Period / 4);
    if (clk) check_outputs();
  end

  always @(negedge clk) begin
    #(Period / 4);
    if (!clk) check_outputs();
  end

  task automatic check_reset(input string when);
    check(PowerDown, {when, ": samp"}, samp, 1'b0);
    check(PowerDown, {when, ": b"}, b, 4'b1000);
    check(PowerDown, {when, ": cmpclk"}, cmpclk, 1'b0);
    check(PowerDown, {when, ": rs"}, rs, 1'b0);
    check(PowerDown, {when, ": integ"}, integ, 1'b0);
    check(PowerDown, {when, ": rsttop"}, rsttop, 1'b0);
    check(PowerDown, {when, ": irst"}, irst, 1'b1);
    check(PowerDown, {when, ": boost"}, boost, 1'b0);
    check(PowerDown, {when, ": dump"}, dump, 1'b0);
    check(PowerDown, {when, ": up"}, up, 15'd0);
    check(PowerDown, {when, ": dn"}, dn, 15'd0);
    check(PowerDown, {when, ": code"}, code, 4'd0);
    check(PowerDown, {when, ": valid"}, valid, 1'b0);
    check(PowerDown, {when, ": ready"}, ready, 1'b0);
    check(PowerDown, {when, ": phase"}, dut.phase, 4'd0);
    check(PowerDown, {when, ": pointer"}, dut.pointer, 4'd0);
    check(PowerDown, {when, ": sample count"}, dut.samples, 6'd0);
    check(PowerDown, {when, ": released"}, dut.released, 1'b0);
    check(PowerDown, {when, ": boosted"}, dut.boosted, 1'b0);
    check(PowerDown, {when, ": compare"}, dut.compare, 1'b0);
    check(PowerDown, {when, ": precharge"}, dut.precharge, 1'b0);
    check(Gates, "clk_run edges in power-down", gate_leaks, 0);
  endtask

  task automatic check_outputs();
    logic precharging;
    logic [15:1] selected;

    if (pd) begin
      check_reset("pd held");
      return;
    end

    if (period == Released) begin
      check(Phases, "samp before the first edge", samp, 1'b0);
      check(Phases, "dump before the first edge", dump, 1'b0);
      check(Phases, "up before the first edge", up, 15'd0);
      check(Phases, "dn before the first edge", dn, 15'd0);
      check(Sar, "b before the first edge", b, 4'b1000);
    end else begin
      precharging = period >= 8 && period <= 13;
      check(Phases, "samp", samp, period <= 3);
      check(Phases, "cmpclk", cmpclk, period >= 4 && period <= 7 && !clk);
      check(Phases, "rs", rs, period == 9 || period == 10);
      check(Phases, "integ", integ, period >= 11 && period <= 13);
      check(Phases, "rsttop", rsttop, period >= 14);
      check(Phases, "dump", dump, period == 15 || period == 0);
      check(Phases, "valid", valid, period == 8);
      check(Phases, "precharge on every unit", up | dn, precharging ? 15'h7fff : 15'd0);
      check(Phases, "up and dn together", up & dn, 15'd0);
      check(Sar, "b", b, expected_b(period, answer));
      check(Sar, "code", code, code_expected);
      check(Pointer, "pointer", dut.pointer, pointer);

      if (precharging) begin
        selected = selection(pointer, answer);
        check(Units, "up", up, selected);
        check(Units, "dn", dn, 15'(~selected));
      end

      if (period == 8 && clk) sample_units();
    end

    check(Counts, "irst", irst, samples < ResetSamples);
    check(Counts, "boost", boost, samples < BoostSamples);
    check(Counts, "ready", ready, samples >= ReadySamples);
  endtask

  // the DAC charge is the count of up units, and the windows add up each sample's units
  task automatic sample_units();
    int most, least, used;

    dac_count = $countones(up);
    if (!window_open) return;

    for (int k = 1; k <= 15; k++) usage[k-1] += up[k];
    code_sum += answer;
    error_sum += input_code - dac_count;
    window_samples++;
    if (window_samples < Window) return;

    most = usage[0];
    least = usage[0];
    for (int k = 0; k < 15; k++) begin
      most = usage[k] > most ? usage[k] : most;
      least = usage[k] < least ? usage[k] : least;
    end
    check(Usage, "spread of unit use over a window", most - least <= 1, 1'b1);
    used = 0;
    for (int k = 0; k < 15; k++) used += usage[k];
    check(Usage, "units used over a window", used, code_sum);

    // a first-order loop holds its error within one code over whole periods of its input
    if (model) check(Loop, "code sum against the input over a window", error_sum > -1.0 && error_sum < 1.0, 1'b1);
    window_open = 1'b0;
  endtask

  task automatic open_window();
    wait_for(samples + 1, 1);
    for (int k = 0; k < 15; k++) usage[k] = 0;
    code_sum = 0;
    error_sum = 0.0;
    window_samples = 0;
    window_open = 1'b1;
    wait (!window_open);
  endtask

  // clock gates
  always @(posedge dut.clk_run) if (pd) gate_leaks++;

  // each gated clock fires on the edges into its own periods and on no other
  always @(posedge dut.clk_decode) gated_edge[Decode] = $realtime;
  always @(posedge dut.clk_decide) gated_edge[Decide] = $realtime;
  always @(posedge dut.clk_code) gated_edge[Code] = $realtime;
  always @(posedge dut.clk_count) gated_edge[Count] = $realtime;

  always @(posedge dut.clk_run) begin
    realtime edge_time;
    edge_time = $realtime;
    #(Period / 8);
    if (!pd)
      for (int gate = 0; gate < GatedClocks; gate++)
        check(Gates, {gate_names[gate], " edge against the period it starts"}, gated_edge[gate] == edge_time,
              gate_periods[gate][period]);
  end

  // gated registers change on their own clock's edges alone
  task automatic check_change(input int gate, input string what);
    realtime changed;
    changed = $realtime;
    #(Period / 8);
    check(Gates, {what, " change away from a ", gate_names[gate], " edge"}, changed == gated_edge[gate], 1'b1);
  endtask

  always @(samp, dut.compare, rs, integ, rsttop, dump, dut.precharge, valid) if (!pd) check_change(Decode, "decode");
  always @(b) if (!pd) check_change(Decide, "b");
  always @(code) if (!pd) check_change(Code, "code");
  always @(dut.samples, dut.released, dut.boosted, ready, dut.pointer) if (!pd) check_change(Count, "count");

  // wait for period p of a sample at least n samples after release, 1/8 period into it
  task automatic wait_for(int n, int p);
    forever begin
      @(posedge clk);
      #(Period / 8);
      if (samples >= n && period == p) break;
    end
  endtask

  task automatic release_pd(bit in_high_half);
    @(posedge clk);
    #(in_high_half ? 3 * Period / 8 : 7 * Period / 8);
    pd = 1'b0;
  endtask

  // pd asserted in period p, with the clock stopped or running
  task automatic power_down_at(int n, int p, bit in_high_half, bit stop_clock);
    string when;

    when = $sformatf("pd in period %0d, %s half, clock %s", p, in_high_half ? "high" : "low",
                     stop_clock ? "stopped" : "running");
    wait_for(n, p);
    #(in_high_half ? Period / 4 : Period / 2);
    if (stop_clock) clock_running = 1'b0;
    pd = 1'b1;
    #1 check_reset(when);

    if (stop_clock) begin
      #(2 * Period) check_reset({when, ", later"});
      clock_running = 1'b1;
    end

    repeat (3) @(posedge clk);
    release_pd(!in_high_half);
  endtask

  initial begin
    #1 pd = 1'b1;
    repeat (4) @(posedge clk);

    // known comparator answers
    release_pd(1'b1);
    wait_for(ResetSamples + 4, 1);
    open_window();
    wait_for(samples + 2, 8);
    #(Period / 4);

    // loop model at DC and sine inputs
    pd = 1'b1;
    model = 1'b1;
    dc = 5.37;
    repeat (3) @(posedge clk);
    release_pd(1'b0);
    wait_for(ResetSamples + 4, 1);
    open_window();

    dc = 14.6;
    wait_for(samples + 4, 1);
    open_window();

    dc = 0.4;
    wait_for(samples + 4, 1);
    open_window();

    dc = 7.5;
    amplitude = 7.0;
    wait_for(samples + 4, 1);
    open_window();

    // power-down in every period, once with ready high and the clock stopped, once early with it running
    dc = 9.2;
    amplitude = 0.0;
    for (int p = 0; p < 16; p++) begin
      power_down_at(ReadySamples + 2, p, p % 2 == 0, 1'b1);
      power_down_at(BoostSamples + 1, p, p % 2 == 1, 1'b0);
    end
    wait_for(2, 9);

    for (int group = 0; group < Groups; group++) begin
      $display("%s: %0d checks, %0d failed", group_names[group], checked[group], failed[group]);
      if (checked[group] == 0) begin
        $display("fail: %s made no check", group_names[group]);
        failures++;
      end
    end
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
