module sky130_fd_sc_hd__nand2_1 (Y, A, B, VPWR, VGND, VPB, VNB);
    output Y;
    input  A, B, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__inv_1 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input  A, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__buf_2 (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input  A, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__a21oi_1 (Y, A1, A2, B1, VPWR, VGND, VPB, VNB);
    output Y;
    input  A1, A2, B1, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__ha_1 (COUT, SUM, A, B, VPWR, VGND, VPB, VNB);
    output COUT, SUM;
    input  A, B, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__conb_1 (HI, LO, VPWR, VGND, VPB, VNB);
    output HI, LO;
    input  VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__dfrtp_1 (Q, CLK, D, RESET_B, VPWR, VGND, VPB, VNB);
    output Q;
    input  CLK, D, RESET_B, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__dfstp_1 (Q, CLK, D, SET_B, VPWR, VGND, VPB, VNB);
    output Q;
    input  CLK, D, SET_B, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__mux2_1 (X, A0, A1, S, VPWR, VGND, VPB, VNB);
    output X;
    input  A0, A1, S, VPWR, VGND, VPB, VNB;
endmodule
module sky130_fd_sc_hd__tapvpwrvgnd_1 (VPWR, VGND);
    input  VPWR, VGND;
endmodule
