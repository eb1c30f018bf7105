// Nitrow latch mapping

// The plain positive latch comes only in size 1. The resettable one comes in
// sizes 1, 2 and 4, so every latch is mapped to it with its reset tied off,
// and the resizer sizes each latch for its load.
module \$_DLATCH_P_ (input E, input D, output Q);
  sky130_fd_sc_hd__dlrtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .RESET_B(1'b1), .Q(Q));
endmodule
