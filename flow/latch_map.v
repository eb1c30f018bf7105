// Nitrow latch mapping

// Every latch is the plain positive latch. It carries no reset and less
// inner capacitance than the resettable one, and it is faster into the core
// loads than the resettable latch of size 1.
module \$_DLATCH_P_ (input E, input D, output Q);
  sky130_fd_sc_hd__dlxtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule
