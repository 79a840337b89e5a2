// Successive-approximation search that trims the Gm code of the filter at start-up.
module cal_search (
  input  logic       clk,
  input  logic       en,         // low resets the search
  input  logic       cmp,        // high: replica Gm too large
  input  logic       eeg,        // high selects the 75 Hz cutoff
  output logic [4:0] code,
  output logic       rep_en,
  output logic       precharge,
  output logic       chop,
  output logic       strobe,
  output logic       mode,       // registered eeg, drives filter, replica and precharge
  output logic       done
);

  // WINDOW TIMING
  // Six windows of 40 cycles: the settle window, then one per trial bit. In a
  // trial window phase 0 applies the code, 1 and 2 precharge, 3 to 38
  // integrate (chopped from 21) and 39 strobes.
  localparam logic [5:0] LastPhase      = 6'd39;
  localparam logic [5:0] PrechargeFirst = 6'd1;
  localparam logic [5:0] PrechargeLast  = 6'd2;
  localparam logic [5:0] ChopFirst      = 6'd21;
  localparam logic [5:0] StrobePhase    = 6'd39;
  localparam logic [5:0] ResetPhase     = 6'd1;
  localparam logic [4:0] FirstTrial     = 5'b10000;

  logic       armed;               // en seen high at a clock edge
  logic       settling;
  logic [5:0] phase;               // cycle within the window
  logic [4:0] trial;               // one-hot bit under test

  logic       eeg_meta;            // first stage of the eeg synchronizer
  logic       eeg_sync;
  logic       restart;             // mode about to change while armed

  logic       settling_next;
  logic [5:0] phase_next;
  logic [4:0] trial_next;
  logic [4:0] code_next;
  logic       done_next;
  logic       searching;

  // RESET RELEASE
  // en is asynchronous to clk. While en is low every register except armed,
  // rep_en and mode has its reset value as next state, so a release of en
  // near an edge can disturb only those three. armed has a whole clock period
  // to settle before the rest of the state moves, rep_en only starts the
  // replica, and a mode that loads one edge late is taken as a change of eeg
  // and restarts the search a cycle later. The edge that sets armed counts as
  // cycle 1, so phase resets to 1.
  always_ff @(posedge clk or negedge en) begin
    if (!en) armed <= 1'b0;
    else     armed <= 1'b1;
  end

  // EEG SYNCHRONIZER
  // eeg is asynchronous to clk and only eeg_meta samples the pin. A change
  // inside the aperture of an edge is taken at that edge or the next one, so
  // the restart comes a cycle earlier or later and never with a half-changed
  // mode. The synchronizer has no reset so that it already holds eeg when en
  // rises.
  always_ff @(posedge clk) begin
    eeg_meta <= eeg;
    eeg_sync <= eeg_meta;
  end

  assign restart = armed && eeg_sync != mode;

  // NEXT STATE
  // The decision is taken at the edge that ends the strobe cycle. The
  // comparator's latch holds its result until the next strobe, so cmp is
  // stable there and needs no synchronizer. A restart puts the search back
  // where the edge that sets armed leaves it, so done rises 239 cycles after
  // the restart, and a decision due at that edge is dropped.
  always_comb begin
    settling_next = settling;
    phase_next    = phase;
    trial_next    = trial;
    code_next     = code;
    done_next     = done;

    if (restart) begin
      settling_next = 1'b1;
      phase_next    = ResetPhase;
      trial_next    = FirstTrial;
      code_next     = FirstTrial;
      done_next     = 1'b0;
    end else if (armed && !done) begin
      if (phase == LastPhase) begin
        phase_next    = 6'd0;
        settling_next = 1'b0;
        if (!settling) begin
          trial_next = trial >> 1;
          code_next  = (cmp ? code & ~trial : code) | (trial >> 1);
          done_next  = trial == 5'b00001;
        end
      end else begin
        phase_next = phase + 6'd1;
      end
    end

    searching = !settling_next && !done_next;
  end

  // REGISTERS
  // Outputs are decoded from the next state and registered, so the analog
  // switches never see a decoder glitch. The first trial code is held from
  // reset, so the replica starts up at mid-range.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      settling  <= 1'b1;
      phase     <= ResetPhase;
      trial     <= FirstTrial;
      code      <= FirstTrial;
      done      <= 1'b0;
      precharge <= 1'b0;
      chop      <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      settling  <= settling_next;
      phase     <= phase_next;
      trial     <= trial_next;
      code      <= code_next;
      done      <= done_next;
      precharge <= searching && phase_next >= PrechargeFirst && phase_next <= PrechargeLast;
      chop      <= searching && phase_next >= ChopFirst;
      strobe    <= searching && phase_next == StrobePhase;
    end
  end

  // MODE
  // mode is the synchronizer's third stage and is held low (ECG) while en is
  // low. It loads eeg_sync at the edge that sets armed and after that changes
  // only at a restart, so filter, replica and precharge switch together with
  // the search.
  always_ff @(posedge clk or negedge en) begin
    if (!en) mode <= 1'b0;
    else     mode <= eeg_sync;
  end

  // REPLICA ENABLE
  // Set by the same edge as armed, so the replica gets the whole settle window.
  always_ff @(posedge clk or negedge en) begin
    if (!en) rep_en <= 1'b0;
    else     rep_en <= !done_next;
  end

endmodule
