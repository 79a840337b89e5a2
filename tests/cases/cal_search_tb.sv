// Self-checking testbench of cal_search against a latched comparator model.
`timescale 1ns / 1ps

module cal_search_tb;

  localparam realtime HalfPeriod = 15258.789;  // 32.768 kHz clock
  localparam realtime DecideDelay = 200.0;     // strobe to a valid cmp
  localparam int Total = 240;
  localparam int ChangeToRestart = 3;          // edges from a change of eeg to the restart

  logic       clk = 1'b0;
  logic       en;
  logic       eeg = 1'b0;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       rep_en;
  logic       precharge;
  logic       chop;
  logic       strobe;
  logic       mode;
  logic       done;

  cal_search dut (.*);

  always #(HalfPeriod) clk = ~clk;

  // COMPARATOR MODEL
  // Each mode has its own target, and the comparator takes the one that the
  // mode output selects, so a decision in the wrong mode lands on the wrong
  // code. The target carries the half step of C_rep, so the search should
  // round it. cmp is unknown from each strobe until the decision, to catch a
  // sample taken too early.
  real ecg_target = 0.0;
  real eeg_target = 0.0;
  real target;

  always @* target = mode ? eeg_target : ecg_target;

  always @(posedge strobe) begin
    cmp = 1'bx;
    #(DecideDelay) cmp = (real'(code) - target > 0.5);
  end

  // COUNTERS
  int failures = 0;
  int cases = 0;
  int edge_index;                  // clock edges since en rose
  int start_edge;                  // edge that started the search in force
  int restart_edge;                // edge expected to restart the search, 0 for none
  logic start_mode, final_mode;
  realtime change_delay;
  int first_rep_en, last_rep_en, first_done;
  int precharge_cycles, chop_cycles, strobe_cycles;
  int integrate_cycles[5];
  int chop_start[5];
  int trial_index;

  function automatic int rounded(real value);
    int result;
    result = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      if (!(real'(result | (1 << bit_index)) - value > 0.5)) result |= 1 << bit_index;
    return result;
  endfunction

  // expected code during the window of a trial (1 to 5), or after done (6)
  function automatic logic [4:0] window_code(real value, int window);
    int kept;
    kept = 0;
    for (int step = 1; step < window && step <= 5; step++) begin
      int candidate = kept | (1 << (5 - step));
      if (!(real'(candidate) - value > 0.5)) kept = candidate;
    end
    if (window <= 5) kept |= 1 << (5 - window);
    return kept[4:0];
  endfunction

  task automatic fail(string message);
    failures++;
    $display("FAIL targets %0.2f/%0.2f edge %0d: %s", ecg_target, eeg_target, edge_index, message);
  endtask

  task automatic check_reset();
    if ({code, rep_en, precharge, chop, strobe, mode, done} !== {5'b10000, 6'b0})
      fail($sformatf("reset state code %b rep_en %b precharge %b chop %b strobe %b mode %b done %b",
                     code, rep_en, precharge, chop, strobe, mode, done));
  endtask

  // CYCLE CHECK
  // Expected outputs after edge n of the search, where edge 1 is the first
  // rising edge of clk after en rises, or the edge of a restart.
  task automatic check_cycle(int n, logic expect_mode);
    int window, phase;
    logic expect_precharge, expect_chop, expect_strobe;
    logic [4:0] expect_code;
    real value;
    value = expect_mode ? eeg_target : ecg_target;
    window = n / 40;
    phase = n % 40;
    expect_precharge = n < Total && window >= 1 && (phase == 1 || phase == 2);
    expect_chop = n < Total && window >= 1 && phase >= 21;
    expect_strobe = n < Total && window >= 1 && phase == 39;
    expect_code = n >= Total ? window_code(value, 6) : window_code(value, window < 1 ? 1 : window);
    // $isunknown of a concatenation reads 1 in Icarus 13, so the reduction is used
    if ((^{code, rep_en, precharge, chop, strobe, mode, done}) === 1'bx)
      fail($sformatf("unknown output code %b rep_en %b precharge %b chop %b strobe %b mode %b done %b cmp %b",
                     code, rep_en, precharge, chop, strobe, mode, done, cmp));
    if (mode !== expect_mode) fail($sformatf("mode %b, expected %b", mode, expect_mode));
    if (rep_en !== (n >= 1 && n < Total)) fail($sformatf("rep_en %b", rep_en));
    if (done !== (n >= Total)) fail($sformatf("done %b", done));
    if (precharge !== expect_precharge) fail($sformatf("precharge %b", precharge));
    if (chop !== expect_chop) fail($sformatf("chop %b", chop));
    if (strobe !== expect_strobe) fail($sformatf("strobe %b", strobe));
    if (code !== expect_code) fail($sformatf("code %0d, expected %0d", code, expect_code));
  endtask

  task automatic clear_counts();
    first_rep_en = -1;
    last_rep_en = -1;
    first_done = -1;
    precharge_cycles = 0;
    chop_cycles = 0;
    strobe_cycles = 0;
    trial_index = 0;
    foreach (integrate_cycles[index]) begin
      integrate_cycles[index] = -1;
      chop_start[index] = -1;
    end
  endtask

  // ONE CALIBRATION
  // en rises offset ns after a rising edge of clk, with eeg at start_level.
  // abort_at > 0 drops en after that many edges and checks the asynchronous
  // reset. change_at > 0 flips eeg change_offset ns after that edge, which
  // must restart the search in the new mode at the third edge after it.
  task automatic run(real ecg_value, real eeg_value, logic start_level, realtime offset,
                     int abort_at = 0, int change_at = 0, realtime change_offset = 0.0, int hold = 20);
    logic precharge_before, chop_before, strobe_before;
    logic aborted;
    int integrate_start, n;
    string note;
    ecg_target = ecg_value;
    eeg_target = eeg_value;
    start_mode = start_level;
    final_mode = change_at > 0 ? !start_level : start_level;
    change_delay = change_offset;
    restart_edge = change_at > 0 ? change_at + ChangeToRestart : 0;
    cases++;
    en = 1'b0;
    eeg = start_level;
    repeat (3) @(posedge clk);
    #1 check_reset();
    @(posedge clk);
    #(offset) en = 1'b1;
    edge_index = 0;
    start_edge = 1;
    integrate_start = -1;
    precharge_before = 1'b0;
    chop_before = 1'b0;
    strobe_before = 1'b0;
    aborted = 1'b0;
    clear_counts();

    while (!aborted && edge_index < (restart_edge > 0 ? restart_edge - 1 : 0) + Total + hold) begin
      @(posedge clk);
      edge_index++;
      if (edge_index == change_at)
        fork
          #(change_delay) eeg = final_mode;
        join_none
      if (edge_index == restart_edge) begin
        start_edge = restart_edge;
        integrate_start = -1;
        clear_counts();
      end
      #1;
      n = edge_index - start_edge + 1;
      if (abort_at > 0 && edge_index == abort_at) begin
        #(HalfPeriod / 2) en = 1'b0;
        #1 check_reset();
        aborted = 1'b1;
      end else begin
        check_cycle(n, restart_edge > 0 && edge_index >= restart_edge ? final_mode : start_mode);

        // phase lengths
        if (rep_en && first_rep_en < 0) first_rep_en = n;
        if (rep_en) last_rep_en = n;
        if (done && first_done < 0) first_done = n;
        precharge_cycles += precharge;
        chop_cycles += chop;
        strobe_cycles += strobe;
        if (precharge_before && !precharge) integrate_start = n;
        if (chop && !chop_before && trial_index < 5 && integrate_start >= 0)
          chop_start[trial_index] = n - integrate_start;
        if (strobe && !strobe_before && trial_index < 5) begin
          integrate_cycles[trial_index] = n - integrate_start;
          trial_index++;
        end
        precharge_before = precharge;
        chop_before = chop;
        strobe_before = strobe;

        // cmp moves after done and must not move the code
        if (done && n == Total + 5) cmp = ~cmp;
      end
    end

    if (!aborted) begin
      if (first_done != Total) fail($sformatf("done after %0d cycles", first_done));
      if (first_rep_en != 1 || last_rep_en != Total - 1)
        fail($sformatf("rep_en from %0d to %0d", first_rep_en, last_rep_en));
      if (precharge_cycles != 10 || chop_cycles != 95 || strobe_cycles != 5)
        fail($sformatf("cycles precharge %0d chop %0d strobe %0d", precharge_cycles, chop_cycles, strobe_cycles));
      foreach (integrate_cycles[index])
        if (integrate_cycles[index] != 36 || chop_start[index] != 18)
          fail($sformatf("trial %0d integrates %0d cycles, chop at %0d", index + 1,
                         integrate_cycles[index], chop_start[index]));
      if (code !== rounded(final_mode ? eeg_value : ecg_value))
        fail($sformatf("final code %0d, expected %0d", code, rounded(final_mode ? eeg_value : ecg_value)));
      note = "";
      if (restart_edge > 0) note = $sformatf(" after a change at edge %0d", change_at);
      $display("target %6.2f mode %0d code %2d rep_en %0d to %0d done %0d precharge %0d integrate %0d chop %0d strobe %0d%s",
               final_mode ? eeg_value : ecg_value, final_mode, code, first_rep_en, last_rep_en + 1, first_done,
               precharge_cycles, integrate_cycles[0], chop_start[0], strobe_cycles, note);
    end
  endtask

  // CASES
  initial begin
    #10 en = 1'b0;
    #1 check_reset();

    // ECG
    run(0.0, 20.0, 1'b0, 100.0);
    run(13.0, 20.0, 1'b0, 100.0);
    run(31.0, 20.0, 1'b0, 100.0);
    run(12.1, 20.0, 1'b0, HalfPeriod);
    run(12.9, 20.0, 1'b0, HalfPeriod);
    run(0.4, 20.0, 1'b0, 2 * HalfPeriod - 1.0);
    run(30.6, 20.0, 1'b0, 1.0);
    run(-2.0, 20.0, 1'b0, 500.0);
    run(40.0, 20.0, 1'b0, 500.0);
    run(15.45, 20.0, 1'b0, 700.0);
    run(16.55, 20.0, 1'b0, 700.0);
    for (int value = 0; value < 32; value++) run(real'(value) + 0.2, 20.0, 1'b0, 3000.0 + value);

    // EEG
    run(20.0, 0.0, 1'b1, 100.0);
    run(20.0, 13.0, 1'b1, 100.0);
    run(20.0, 31.0, 1'b1, 100.0);
    run(20.0, 12.1, 1'b1, HalfPeriod);
    run(20.0, 12.9, 1'b1, HalfPeriod);
    run(20.0, 0.4, 1'b1, 2 * HalfPeriod - 1.0);
    run(20.0, 30.6, 1'b1, 1.0);
    for (int value = 0; value < 32; value++) run(3.0, real'(value) + 0.8, 1'b1, 4000.0 + value);

    // eeg changed after done, both ways
    run(9.3, 21.7, 1'b0, 100.0, .change_at(250), .change_offset(HalfPeriod));
    run(9.3, 21.7, 1'b1, 100.0, .change_at(250), .change_offset(HalfPeriod));

    // eeg changed mid-search: settle window, integration, just ahead of a
    // decision edge, and close to an edge on either side
    run(5.2, 26.6, 1'b0, 100.0, .change_at(20), .change_offset(HalfPeriod));
    run(26.6, 5.2, 1'b1, 100.0, .change_at(130), .change_offset(HalfPeriod / 3));
    run(17.4, 2.9, 1'b0, 100.0, .change_at(157), .change_offset(HalfPeriod));
    run(2.9, 17.4, 1'b1, 100.0, .change_at(237), .change_offset(HalfPeriod));
    run(11.1, 24.8, 1'b0, 100.0, .change_at(100), .change_offset(2 * HalfPeriod - 1.0));
    run(24.8, 11.1, 1'b1, 100.0, .change_at(100), .change_offset(1.0));

    // abort mid-search in each mode, then a clean run
    run(20.0, 7.0, 1'b0, 100.0, 100);
    run(20.0, 7.0, 1'b1, 100.0, 100);
    run(20.0, 7.0, 1'b1, 100.0);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
