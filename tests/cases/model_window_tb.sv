// Core model inputs changing after CLK falls

`timescale 1ns / 1ps

module model_window_tb;

  logic CLK = 1'b0;
  logic EN = 1'b1;
  logic WE = 1'b1;
  logic [4:0] A = 5'd3;
  logic [7:0] D = 8'h0f;
  logic [2:0] TRIM = 3'd1;
  wire [7:0] Q;
  wire IDLE;
  int late = 0;

  nitrow_model dut (.CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .TRIM(TRIM), .Q(Q), .IDLE(IDLE));

  // One cycle of 7.5 ns, 4.5 ns high, with the next inputs set after CLK falls
  task automatic cycle(input logic write, input logic [4:0] address, input logic [7:0] data,
                       input real change);
    #1.5 CLK = 1'b1;
    #4.5 CLK = 1'b0;
    #(change);
    WE = write;
    A = address;
    D = data;
    #(1.5 - change);
  endtask

  initial begin
    void'($value$plusargs("late=%d", late));

    // Write word 3, then word 5 while the next inputs point at word 3
    cycle(1'b1, 5'd5, 8'haa, 1.0);
    cycle(1'b1, 5'd3, 8'h55, late ? 1.0 : 0.01);

    // Read both back
    WE = 1'b0;
    A = 5'd5;
    cycle(1'b0, 5'd3, 8'h00, 1.0);
    $display("word5 = %b", Q);
    cycle(1'b0, 5'd0, 8'h00, 1.0);
    $display("word3 = %b", Q);
    $finish;
  end

endmodule
