// Front end netlist with one address latch, for the converter tests
module nitrow_frontend (CLK,
    EN,
    EN_L,
    IDLE,
    WE,
    WE_L,
    A,
    A_L,
    D,
    D_L);
 input CLK;
 input EN;
 output EN_L;
 input IDLE;
 input WE;
 output WE_L;
 input [4:0] A;
 output [4:0] A_L;
 input [7:0] D;
 output [7:0] D_L;

 wire net1;
 wire open_control;

 sky130_fd_sc_hd__dlxtp_1 \A_L[0]$_DLATCH_P_  (.Q(net1),
    .GATE(open_control),
    .D(A[0]));
 sky130_fd_sc_hd__nor2b_4 _0_ (.A(CLK),
    .B_N(IDLE),
    .Y(open_control));
 sky130_fd_sc_hd__buf_12 wire1 (.A(net1),
    .X(A_L[0]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__decap_4 DECAP_1 ();
endmodule
