// Nitrow input latches

module nitrow_frontend (
    input  logic       CLK,
    input  logic       IDLE,
    input  logic       EN,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    output logic       EN_L,
    output logic       WE_L,
    output logic [4:0] A_L,
    output logic [7:0] D_L
);

  logic open_control;
  logic open_data;

  // Open only in the low phase and only once the core reports every wordline
  // and WDEN off, so that no new input reaches a row or a write driver that
  // is still on.
  assign open_control = ~CLK & IDLE;

  // Data latches pulse on writes only
  assign open_data = open_control & WE;

  // Control and address
  always_latch begin
    if (open_control) begin
      EN_L = EN;
      WE_L = WE;
      A_L  = A;
    end
  end

  // Write data
  always_latch begin
    if (open_data) D_L = D;
  end

endmodule
