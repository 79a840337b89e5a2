// Wrapper of cal_search with one input and one output vector for d_cosim.
module cal_search_cosim (
  input  logic [3:0]  inputs,      // clk en eeg cmp
  output logic [10:0] outputs      // done chop strobe precharge rep_en mode code[4:0]
);

  logic [4:0] code;
  logic       rep_en;
  logic       precharge;
  logic       chop;
  logic       strobe;
  logic       mode;
  logic       done;

  cal_search search (
    .clk      (inputs[3]),
    .en       (inputs[2]),
    .eeg      (inputs[1]),
    .cmp      (inputs[0]),
    .code     (code),
    .rep_en   (rep_en),
    .precharge(precharge),
    .chop     (chop),
    .strobe   (strobe),
    .mode     (mode),
    .done     (done)
  );

  assign outputs = {done, chop, strobe, precharge, rep_en, mode, code};

endmodule
