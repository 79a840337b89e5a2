// Testbench that resets, aborts, stalls and switches cal_search and looks for unknown outputs.
`timescale 1ns / 1ps

module reset_tb;

  localparam realtime HalfPeriod = 15258.789;  // 32.768 kHz clock
  localparam realtime Period = 2 * HalfPeriod;
  localparam realtime DecideDelay = 200.0;     // strobe to a valid cmp
  localparam realtime Settle = 1.0;            // event to the check of the outputs
  localparam int Total = 240;
  localparam int ChangeToDone = 242;           // edges from a change of eeg to done
  localparam int Outputs = 11;

  logic       clk = 1'b0;
  logic       en;
  logic       eeg = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       rep_en;
  logic       precharge;
  logic       chop;
  logic       strobe;
  logic       mode;
  logic       done;

  cal_search dut (.*);

  // CLOCK
  // The clock holds its level while running is low and resumes on the same
  // half-period grid. Every tick of a held clock is checked like an edge.
  logic checking = 1'b0;
  logic running = 1'b1;
  logic held_tick = 1'b0;

  always begin
    #(HalfPeriod);
    if (running) clk = ~clk;
    else held_tick = ~held_tick;
  end

  // COMPARATOR MODEL
  real target = 9.3;

  always @(posedge strobe) #(DecideDelay) cmp = real'(code) - target > 0.5;

  // UNKNOWN OUTPUTS
  int unknown_bits = 0;
  int checks = 0;
  logic [Outputs-1:0] checked = '0;

  task automatic check_known(string where);
    logic [Outputs-1:0] outputs;
    int unknown;
    outputs = {code, rep_en, precharge, chop, strobe, mode, done};
    unknown = 0;
    for (int index = 0; index < Outputs; index++) begin
      checked[index] = 1'b1;
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
    end
    checks++;
    unknown_bits += unknown;
    if (unknown > 0)
      $display("UNKNOWN %s at %0.3f us: code %b rep_en %b precharge %b chop %b strobe %b mode %b done %b",
               where, $realtime / 1000.0, code, rep_en, precharge, chop, strobe, mode, done);
  endtask

  always @(clk) if (checking) #(Settle) check_known("clock edge");
  always @(held_tick) if (checking) #(Settle) check_known("clock held");

  // EDGE COUNT
  int edges = 0;
  int release_edge = 0;
  int done_edge = -1;

  always @(posedge clk) edges++;
  always @(posedge done) done_edge = edges;

  // EEG EVENTS
  // A change of eeg counts from the last edge before it, like a release of en,
  // and done must then come ChangeToDone edges later.
  int done_after = Total;

  task automatic change_eeg(logic level, string where);
    eeg = level;
    release_edge = edges;
    done_edge = -1;
    done_after = ChangeToDone;
    #(Settle) check_known(where);
  endtask

  // EN EVENTS
  task automatic release_en(string where);
    en = 1'b1;
    release_edge = edges;
    done_edge = -1;
    done_after = Total;
    #(Settle) check_known(where);
  endtask

  task automatic drop_en(string where);
    en = 1'b0;
    #(Settle) check_known(where);
  endtask

  // RUN TO DONE
  int runs = 0;
  int incomplete_runs = 0;

  // A run also counts as incomplete when mode at done is not eeg.
  task automatic expect_done(string name);
    while (done_edge < 0 && edges - release_edge < done_after + 10) @(posedge clk);
    #(Settle);
    runs++;
    if (done_edge - release_edge != done_after || done !== 1'b1 || mode !== eeg) begin
      incomplete_runs++;
      $display("FAIL %s: done after %0d cycles, mode %b with eeg %b", name,
               done_edge < 0 ? -1 : done_edge - release_edge, mode, eeg);
    end else begin
      $display("%s: done after %0d cycles, mode %b, code %0d", name, done_edge - release_edge, mode, code);
    end
  endtask

  task automatic stop_clock(realtime hold, string where);
    running = 1'b0;
    #(Settle) check_known(where);
    #(hold - Settle);
    running = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    #(Settle) en = 1'b0;
    #(Settle) check_known("held in reset");
    checking = 1'b1;
    repeat (4) @(posedge clk);

    // first release
    #(HalfPeriod / 3) release_en("first release");
    expect_done("first release");
    repeat (5) @(posedge clk);

    // en low for several cycles mid-calibration
    #(HalfPeriod / 2) drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(HalfPeriod / 2) release_en("second release");
    repeat (100) @(posedge clk);
    #(HalfPeriod / 4) drop_en("en low mid-calibration");
    repeat (6) @(posedge clk);
    #(HalfPeriod / 3) release_en("release after a long drop");
    expect_done("release after a long drop");

    // en low between two edges
    #(HalfPeriod / 2) drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(HalfPeriod / 2) release_en("third release");
    repeat (170) @(posedge clk);
    #(HalfPeriod / 4) drop_en("short drop mid-calibration");
    #(HalfPeriod / 4) release_en("release after a short drop");
    expect_done("release after a short drop");

    // en raised just before and just after an edge
    drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(Period - 2.0) release_en("release just before an edge");
    expect_done("release just before an edge");
    drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(0.5) release_en("release just after an edge");
    expect_done("release just after an edge");

    // clock held high, then low, mid-calibration
    #(HalfPeriod / 2) drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(HalfPeriod / 2) release_en("fourth release");
    repeat (60) @(posedge clk);
    stop_clock(5 * Period, "clock stopped high");
    repeat (90) @(posedge clk);
    @(negedge clk) stop_clock(7 * Period, "clock stopped low");
    expect_done("clock stopped twice");

    // clock stopped across a drop and a release of en
    repeat (2) @(posedge clk);
    #(HalfPeriod / 2) drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(HalfPeriod / 2) release_en("fifth release");
    repeat (130) @(posedge clk);
    running = 1'b0;
    #(Period) drop_en("en low while the clock is stopped");
    #(2 * Period) release_en("release while the clock is stopped");
    #(3 * Period) running = 1'b1;
    expect_done("release while the clock is stopped");

    // eeg changed after done and mid-calibration
    repeat (5) @(posedge clk);
    #(HalfPeriod / 2) change_eeg(1'b1, "eeg high after done");
    expect_done("eeg high after done");
    repeat (80) @(posedge clk);
    #(HalfPeriod / 3) change_eeg(1'b0, "eeg low mid-calibration");
    expect_done("eeg low mid-calibration");

    // eeg high through reset and release
    #(HalfPeriod / 2) drop_en("en low after done");
    eeg = 1'b1;
    #(Settle) check_known("eeg high with en low");
    repeat (3) @(posedge clk);
    #(HalfPeriod / 2) release_en("release in EEG mode");
    expect_done("release in EEG mode");

    // eeg toggled while the clock is stopped: back before it resumes, then
    // left changed, mid-calibration and after done
    #(HalfPeriod / 2) drop_en("en low after done");
    repeat (3) @(posedge clk);
    #(HalfPeriod / 2) release_en("sixth release");
    repeat (70) @(posedge clk);
    running = 1'b0;
    #(Period) eeg = 1'b0;
    #(Settle) check_known("eeg low while the clock is stopped");
    #(Period) eeg = 1'b1;
    #(Settle) check_known("eeg high again while the clock is stopped");
    #(2 * Period) running = 1'b1;
    expect_done("eeg toggled back while the clock is stopped");
    repeat (3) @(posedge clk);
    running = 1'b0;
    #(Period) change_eeg(1'b0, "eeg low while the clock is stopped after done");
    #(3 * Period) running = 1'b1;
    expect_done("eeg low while the clock is stopped after done");
    repeat (50) @(posedge clk);
    running = 1'b0;
    #(Period) change_eeg(1'b1, "eeg high while the clock is stopped mid-calibration");
    #(2 * Period) drop_en("en low while the clock is stopped in EEG mode");
    #(Period) release_en("release while the clock is stopped in EEG mode");
    // The synchronizer has not seen eeg when armed is set, so the search
    // restarts once and done comes as late as after a change.
    done_after = ChangeToDone;
    #(Period) running = 1'b1;
    expect_done("release while the clock is stopped in EEG mode");

    // eeg changed close to an edge on either side
    repeat (30) @(posedge clk);
    #(Period - 2.0) change_eeg(1'b0, "eeg low just before an edge");
    expect_done("eeg low just before an edge");
    repeat (30) @(posedge clk);
    #(0.5) change_eeg(1'b1, "eeg high just after an edge");
    expect_done("eeg high just after an edge");

    repeat (10) @(posedge clk);
    $display("runs = %0d", runs);
    $display("incomplete_runs = %0d", incomplete_runs);
    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_bits = %0d", $countones(checked));
    $finish;
  end

endmodule
