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
    VGND,
    VPWR);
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
 inout VGND;
 inout VPWR;

 wire _000_;
 wire \hold_count[0] ;
 wire \pins/_0_ ;

 sky130_fd_sc_hd__nand2_1 \pins/_2_  (.A(CLK),
    .B(EN),
    .Y(\pins/_0_ ),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__inv_1 _101_ (.A(\hold_count[0] ),
    .Y(_000_),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__dfrtp_1 \hold_count[0]$_DFF_PN0_  (.D(_000_),
    .Q(\hold_count[0] ),
    .RESET_B(EN),
    .CLK(\pins/_0_ ),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__inv_4 clkload0 (.A(\pins/_0_ ),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VGND),
    .VPWR(VPWR));
endmodule
