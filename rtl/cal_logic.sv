// Search logic of the macro with its kit input buffers and switch drivers.
module cal_logic (
  input  logic clk,
  input  logic en,
  input  logic eeg,
  input  logic cmp,
  output logic done,
  output logic chop,
  output logic chopn,
  output logic strobe,
  output logic precharge,
  output logic prechargen,
  output logic mode,
  output logic moden,
  output logic rep_en,
  output logic rep_enn,
  output logic code0,
  output logic code1,
  output logic code2,
  output logic code3,
  output logic code4
);

  // vdd and vss are not ports here: the power grid of the flow adds them.

  logic       clk_buf;
  logic       en_buf;
  logic       eeg_buf;
  logic       cmp_buf;

  logic [4:0] code_core;
  logic       done_core;
  logic       chop_core;
  logic       strobe_core;
  logic       precharge_core;
  logic       mode_core;
  logic       rep_en_core;

  // INPUT BUFFERS
  sky130_fd_sc_hd__buf_2 input_clk (.A(clk), .X(clk_buf));
  sky130_fd_sc_hd__buf_2 input_en  (.A(en),  .X(en_buf));
  sky130_fd_sc_hd__buf_2 input_eeg (.A(eeg), .X(eeg_buf));
  sky130_fd_sc_hd__buf_2 input_cmp (.A(cmp), .X(cmp_buf));

  // SEARCH
  cal_search search (
    .clk      (clk_buf),
    .en       (en_buf),
    .eeg      (eeg_buf),
    .cmp      (cmp_buf),
    .code     (code_core),
    .rep_en   (rep_en_core),
    .precharge(precharge_core),
    .chop     (chop_core),
    .strobe   (strobe_core),
    .mode     (mode_core),
    .done     (done_core)
  );

  // SWITCH DRIVERS
  // The flow keeps every instance named input_* or output_* as it is, so
  // these names must stay.
  sky130_fd_sc_hd__buf_2 output_done       (.A(done_core),      .X(done));
  sky130_fd_sc_hd__buf_2 output_chop       (.A(chop_core),      .X(chop));
  sky130_fd_sc_hd__inv_2 output_chopn      (.A(chop_core),      .Y(chopn));
  sky130_fd_sc_hd__buf_2 output_strobe     (.A(strobe_core),    .X(strobe));
  sky130_fd_sc_hd__buf_2 output_precharge  (.A(precharge_core), .X(precharge));
  sky130_fd_sc_hd__inv_2 output_prechargen (.A(precharge_core), .Y(prechargen));
  sky130_fd_sc_hd__buf_2 output_mode       (.A(mode_core),      .X(mode));
  sky130_fd_sc_hd__inv_2 output_moden      (.A(mode_core),      .Y(moden));
  sky130_fd_sc_hd__buf_2 output_rep_en     (.A(rep_en_core),    .X(rep_en));
  sky130_fd_sc_hd__inv_2 output_rep_enn    (.A(rep_en_core),    .Y(rep_enn));
  sky130_fd_sc_hd__buf_2 output_code0      (.A(code_core[0]),   .X(code0));
  sky130_fd_sc_hd__buf_2 output_code1      (.A(code_core[1]),   .X(code1));
  sky130_fd_sc_hd__buf_2 output_code2      (.A(code_core[2]),   .X(code2));
  sky130_fd_sc_hd__buf_2 output_code3      (.A(code_core[3]),   .X(code3));
  sky130_fd_sc_hd__buf_2 output_code4      (.A(code_core[4]),   .X(code4));

endmodule
