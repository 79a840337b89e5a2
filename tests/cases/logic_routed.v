module small (yn,
    a,
    clk,
    q,
    y,
    vss,
    vdd);
 output yn;
 input a;
 input clk;
 output q;
 output y;
 inout vss;
 inout vdd;

 wire a_buf;
 wire \core.q[1] ;
 wire net1;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 (.VGND(vss),
    .VPWR(vdd));
 sky130_fd_sc_hd__fill_1 FILLER_0_3 (.VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__buf_2 input_a (.A(a),
    .X(a_buf),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__dfrtp_1 \core.q$_DFF_PN0_  (.D(a_buf),
    .Q(\core.q[1] ),
    .RESET_B(net1),
    .CLK(clk),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__conb_1 tie (.HI(net1),
    .LO(),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__buf_2 output_y (.A(\core.q[1] ),
    .X(y),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__inv_2 output_yn (.A(\core.q[1] ),
    .Y(yn),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
 sky130_fd_sc_hd__buf_2 output_q (.A(a_buf),
    .X(q),
    .VGND(vss),
    .VNB(vss),
    .VPB(vdd),
    .VPWR(vdd));
endmodule
