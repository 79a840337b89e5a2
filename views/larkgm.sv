// Behavioural view of the larkgm macro for digital integration.
module larkgm #(
  parameter real GmRatio    = 1.0,       // untrimmed Gm over nominal, ECG mode
  parameter real EegGmRatio = GmRatio    // untrimmed Gm over nominal, EEG mode
) (
  inout  wire  vdd,
  inout  wire  vss,
  input  wire  inp,
  input  wire  inn,
  output wire  outp,
  output wire  outn,
  input  wire  vcm,
  input  wire  ibias,
  input  wire  vrefp,
  input  wire  vrefn,
  input  logic clk,
  input  logic en,
  input  logic eeg,
  output logic done,
  output logic code0,
  output logic code1,
  output logic code2,
  output logic code3,
  output logic code4
);

  // SEARCH
  logic [4:0] code;
  logic       cmp;
  logic       rep_en;
  logic       precharge;
  logic       chop;
  logic       strobe;
  logic       mode;

  cal_search search (
    .clk      (clk),
    .en       (en),
    .cmp      (cmp),
    .eeg      (eeg),
    .code     (code),
    .rep_en   (rep_en),
    .precharge(precharge),
    .chop     (chop),
    .strobe   (strobe),
    .mode     (mode),
    .done     (done)
  );

  assign {code4, code3, code2, code1, code0} = code;

  // REPLICA AND COMPARATOR
  // The threshold sits half a step of nominal Gm above the target, as C_rep
  // does in silicon, so the search rounds to the nearest code. Because the
  // step scales with the untrimmed ratio, the rounding point moves by up to
  // 0.2 of a code at the ends of the range. EEG mode halves both the replica's
  // Gm and the threshold.
  localparam real HalfStep = 0.35 / 31.0;

  real scale;
  real replica_gm;                       // relative to nominal ECG Gm
  real threshold;

  always @* begin
    scale      = mode ? 0.5 : 1.0;
    replica_gm = rep_en ? scale * (mode ? EegGmRatio : GmRatio) * (0.7 + 0.7 * real'(code) / 31.0) : 0.0;
    threshold  = scale * (1.0 + HalfStep);
  end

  // The latch holds its decision from one strobe to the next.
  initial cmp = 1'b0;

  always @(posedge strobe) cmp <= replica_gm > threshold;

  // The filter itself is not modelled, so its outputs float.
  assign outp = 1'bz;
  assign outn = 1'bz;

endmodule
