// Nitrow power-up test: every latch unknown, CLK low

`timescale 1ns / 1ps

module nitrow_reset_tb;

  localparam real LOW = 3.0;

  logic       CLK = 1'b0;
  logic       EN = 1'b0;
  logic       WE = 1'b1;
  logic [4:0] A = 5'd19;
  logic [7:0] D = 8'h6c;
  logic [2:0] TRIM = 3'd1;
  logic [7:0] Q;

  logic       IDLE;
  logic       EN_L;
  logic       WE_L;
  logic [4:0] A_L;
  logic [7:0] D_L;

  nitrow_frontend frontend (
      .CLK(CLK), .IDLE(IDLE), .EN(EN), .WE(WE), .A(A), .D(D),
      .EN_L(EN_L), .WE_L(WE_L), .A_L(A_L), .D_L(D_L)
  );

  nitrow_model core (
      .CLK(CLK), .EN(EN_L), .WE(WE_L), .A(A_L), .D(D_L), .TRIM(TRIM),
      .Q(Q), .IDLE(IDLE)
  );

  // Count unknown bits on the latch outputs and IDLE
  function automatic int unknown_bits();
    logic [15:0] outputs = {IDLE, EN_L, WE_L, A_L, D_L};
    int count = 0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    int unknown;

    // Hold the pins through the first low phase
    #(LOW - 0.1);
    unknown = unknown_bits();
    $display("after the first low phase: IDLE %b EN_L %b WE_L %b A_L %b D_L %b",
             IDLE, EN_L, WE_L, A_L, D_L);
    if (EN_L !== EN || WE_L !== WE || A_L !== A || D_L !== D)
      $display("latch outputs differ from the pins");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
