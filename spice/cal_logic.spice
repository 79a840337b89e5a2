.subckt cal_logic clk en eeg cmp done chop chopn strobe precharge prechargen mode moden
+ rep_en rep_enn code0 code1 code2 code3 code4 vdd vss

* INPUT BUFFERS
xinclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xinen en vss vss vdd vdd en_buf sky130_fd_sc_hd__buf_2
xineeg eeg vss vss vdd vdd eeg_buf sky130_fd_sc_hd__buf_2
xincmp cmp vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

* LOGIC BOUNDARY
* The d_cosim model (cal_search_cosim) is defined by the deck, because the
* library path is only known there. Bit order follows the wrapper's vectors.
ain [clk_buf en_buf eeg_buf cmp_buf] [clk_d en_d eeg_d cmp_d] cal_logic_in
alogic [clk_d en_d eeg_d cmp_d]
+ [done_d chop_d strobe_d precharge_d rep_en_d mode_d code4_d code3_d code2_d code1_d code0_d]
+ cal_search_cosim
aout [done_d chop_d strobe_d precharge_d rep_en_d mode_d code4_d code3_d code2_d code1_d code0_d]
+ [done_a chop_a strobe_a precharge_a rep_en_a mode_a code4_a code3_a code2_a code1_a code0_a]
+ cal_logic_out

.model cal_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n

* OUTPUT DRIVERS
xoutdone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xoutchop chop_a vss vss vdd vdd chop sky130_fd_sc_hd__buf_2
xoutchopn chop_a vss vss vdd vdd chopn sky130_fd_sc_hd__inv_2
xoutstrobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xoutpre precharge_a vss vss vdd vdd precharge sky130_fd_sc_hd__buf_2
xoutpren precharge_a vss vss vdd vdd prechargen sky130_fd_sc_hd__inv_2
xoutmode mode_a vss vss vdd vdd mode sky130_fd_sc_hd__buf_2
xoutmoden mode_a vss vss vdd vdd moden sky130_fd_sc_hd__inv_2
xoutrep rep_en_a vss vss vdd vdd rep_en sky130_fd_sc_hd__buf_2
xoutrepn rep_en_a vss vss vdd vdd rep_enn sky130_fd_sc_hd__inv_2
xoutcode0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xoutcode1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xoutcode2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xoutcode3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xoutcode4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
.ends cal_logic
