// Self-checking testbench of the larkgm behavioural view.
`timescale 1ns / 1ps

module larkgm_tb;

  localparam realtime HalfPeriod = 15258.789;  // 32.768 kHz clock
  localparam int DoneEdges = 240;              // en rise to done, counting the edge that arms the search
  localparam int FallEdges = 3;                // eeg change to done falling
  localparam int RiseEdges = 242;              // eeg change to done rising
  localparam int Limit = 400;                  // edges to wait before giving up
  localparam int Channels = 8;

  // CHANNELS
  // Each channel is one macro with its own untrimmed Gm ratio in each mode.
  // Channels 0 and 4 sit at the ends of the trim range, 1 and 3 one code
  // inside them, 5 and 6 beyond them, and 2 and 7 change code with the mode.
  // No ratio lies between the ideal rounding point and the view's own, where
  // the two codes differ.
  function automatic real ecg_ratio(int channel);
    case (channel)
      0: return 1.0 / 0.7;
      1: return 31.0 / (0.7 * 32.0);
      2: return 1.0;
      3: return 31.0 / (0.7 * 61.0);
      4: return 1.0 / 1.4;
      5: return 1.5;
      6: return 0.65;
      default: return 0.858;
    endcase
  endfunction

  function automatic real eeg_ratio(int channel);
    case (channel)
      2: return 1.2;
      7: return 1.0;
      default: return ecg_ratio(channel);
    endcase
  endfunction

  // IDEAL TRIM
  // The code whose trimmed Gm is nearest to nominal.
  function automatic int ideal_code(real ratio);
    int best;
    real error, best_error;
    best = 0;
    best_error = 1.0e9;
    for (int candidate = 0; candidate < 32; candidate++) begin
      error = ratio * (0.7 + 0.7 * real'(candidate) / 31.0) - 1.0;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best = candidate;
        best_error = error;
      end
    end
    return best;
  endfunction

  // MACROS
  logic clk = 1'b0;
  logic en = 1'b0;
  logic eeg = 1'b0;
  wire  vdd = 1'b1;
  wire  vss = 1'b0;
  wire  inp, inn, outp, outn, vcm, ibias, vrefp, vrefn;

  logic [Channels-1:0] done;
  logic [4:0]          code [Channels];

  for (genvar channel = 0; channel < Channels; channel++) begin : channels
    larkgm #(
      .GmRatio   (ecg_ratio(channel)),
      .EegGmRatio(eeg_ratio(channel))
    ) macro (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
      .vcm(vcm), .ibias(ibias), .vrefp(vrefp), .vrefn(vrefn),
      .clk(clk), .en(en), .eeg(eeg), .done(done[channel]),
      .code0(code[channel][0]), .code1(code[channel][1]), .code2(code[channel][2]),
      .code3(code[channel][3]), .code4(code[channel][4])
    );
  end

  always #(HalfPeriod) clk = ~clk;

  // CHECKS
  int failures = 0;
  int checks = 0;
  int rise_edge [Channels];
  int fall_edge [Channels];

  task automatic check(bit good, string message);
    checks++;
    if (!good) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // Counts clock edges from now and records where each channel's done
  // first falls and then rises, until every channel is done or the limit.
  task automatic watch_done(bit expect_fall);
    int edges;
    bit settled;
    for (int channel = 0; channel < Channels; channel++) begin
      rise_edge[channel] = 0;
      fall_edge[channel] = 0;
    end
    edges = 0;
    settled = 1'b0;
    while (!settled && edges < Limit) begin
      @(posedge clk);
      #1;
      edges++;
      settled = 1'b1;
      for (int channel = 0; channel < Channels; channel++) begin
        if (expect_fall && fall_edge[channel] == 0 && done[channel] !== 1'b1)
          fall_edge[channel] = edges;
        if (rise_edge[channel] == 0 && done[channel] === 1'b1 && (!expect_fall || fall_edge[channel] != 0))
          rise_edge[channel] = edges;
        if (rise_edge[channel] == 0) settled = 1'b0;
      end
    end
  endtask

  task automatic check_codes(string step, bit eeg_mode);
    int expected;
    for (int channel = 0; channel < Channels; channel++) begin
      expected = ideal_code(eeg_mode ? eeg_ratio(channel) : ecg_ratio(channel));
      $display("%s channel %0d ratio %.4f code %0d expected %0d done %0d fell %0d", step, channel,
               eeg_mode ? eeg_ratio(channel) : ecg_ratio(channel), code[channel], expected,
               rise_edge[channel], fall_edge[channel]);
      check(code[channel] === 5'(expected),
            $sformatf("%s channel %0d: code %0d, expected %0d", step, channel, code[channel], expected));
    end
  endtask

  task automatic check_timing(string step, int rise, int fall);
    for (int channel = 0; channel < Channels; channel++) begin
      check(rise_edge[channel] == rise,
            $sformatf("%s channel %0d: done at edge %0d, expected %0d", step, channel, rise_edge[channel], rise));
      if (fall != 0)
        check(fall_edge[channel] == fall,
              $sformatf("%s channel %0d: done fell at edge %0d, expected %0d", step, channel, fall_edge[channel], fall));
    end
  endtask

  task automatic check_reset(string step);
    for (int channel = 0; channel < Channels; channel++)
      check(done[channel] === 1'b0 && code[channel] === 5'b10000,
            $sformatf("%s channel %0d: done %b code %b with en low", step, channel, done[channel], code[channel]));
  endtask

  task automatic check_held(string step);
    logic [4:0] held [Channels];
    for (int channel = 0; channel < Channels; channel++) held[channel] = code[channel];
    repeat (50) begin
      @(posedge clk);
      #1;
      for (int channel = 0; channel < Channels; channel++)
        if (done[channel] !== 1'b1 || code[channel] !== held[channel]) begin
          check(1'b0, $sformatf("%s channel %0d: done %b code %0d after done", step, channel, done[channel], code[channel]));
          held[channel] = code[channel];
        end
    end
  endtask

  // SEQUENCE
  // Every input changes on a falling clock edge.
  realtime start;

  initial begin
    repeat (4) @(negedge clk);
    check_reset("reset");

    en = 1'b1;
    start = $realtime;
    watch_done(1'b0);
    $display("en to done %.3f ms", ($realtime - start) / 1.0e6);
    check_timing("ecg", DoneEdges, 0);
    check_codes("ecg", 1'b0);
    check_held("ecg");

    @(negedge clk) eeg = 1'b1;
    watch_done(1'b1);
    check_timing("eeg restart", RiseEdges, FallEdges);
    check_codes("eeg restart", 1'b1);
    check_held("eeg restart");

    @(negedge clk) eeg = 1'b0;
    watch_done(1'b1);
    check_timing("ecg restart", RiseEdges, FallEdges);
    check_codes("ecg restart", 1'b0);

    @(negedge clk) en = 1'b0;
    #1 check_reset("en low");
    repeat (5) @(negedge clk);
    en = 1'b1;
    watch_done(1'b0);
    check_timing("en restart", DoneEdges, 0);
    check_codes("en restart", 1'b0);

    // eeg raised while en is low must be taken at the start, with no restart
    @(negedge clk) en = 1'b0;
    eeg = 1'b1;
    repeat (5) @(negedge clk);
    check_reset("en low in eeg");
    en = 1'b1;
    watch_done(1'b0);
    check_timing("en restart in eeg", DoneEdges, 0);
    check_codes("en restart in eeg", 1'b1);
    check_held("en restart in eeg");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
