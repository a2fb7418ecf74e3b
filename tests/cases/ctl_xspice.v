module pura_ctl (ATT,
    AUTO,
    CLK,
    EN,
    RANGE,
    RANGE_ACT,
    REL,
    RST,
    SEL_HI,
    SEL_LO,
    VPWR,
    VGND);
 input ATT;
 input AUTO;
 input CLK;
 input EN;
 input RANGE;
 output RANGE_ACT;
 input REL;
 output RST;
 output SEL_HI;
 output SEL_LO;
 inout VPWR;
 inout VGND;

 wire \pins/_0_ ;
 wire clock;
 wire state;
 wire high;

 sky130_fd_sc_hd__nand2_1 \pins/_2_  (.A(CLK),
    .B(EN),
    .Y(\pins/_0_ ),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__inv_1 _101_ (.A(\pins/_0_ ),
    .Y(clock),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__dfrtp_1 \state$_DFF_PN0_  (.D(RANGE),
    .Q(state),
    .RESET_B(EN),
    .CLK(clock),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__dfstp_1 _102_ (.D(ATT),
    .Q(RST),
    .SET_B(high),
    .CLK(clock),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__a21oi_1 _103_ (.A1(ATT),
    .A2(REL),
    .B1(AUTO),
    .Y(SEL_LO),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__ha_1 _104_ (.A(state),
    .B(RANGE),
    .COUT(SEL_HI),
    .SUM(RANGE_ACT),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__conb_1 _105_ (.HI(high),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__buf_2 _106_ (.A(state),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VGND),
    .VPWR(VPWR));
endmodule
