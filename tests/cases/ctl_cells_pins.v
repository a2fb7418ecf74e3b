module sky130_fd_sc_hd__nand2_1 (Y, A, B, VPWR, VGND, VPB, VNB);
    output Y;
    input  A;
    input  B;
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
endmodule
module sky130_fd_sc_hd__inv_1 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input  A;
    input  VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__inv_4 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input  A;
    input  VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B, VPWR, VGND, VPB, VNB);
    output Q;
    input  CLK;
    input  D;
    input  RESET_B;
    input  VPWR, VGND, VPB, VNB;
endmodule
