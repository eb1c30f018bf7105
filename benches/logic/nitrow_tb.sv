// Nitrow logic testbench: input latches and core model against a reference memory

`timescale 1ns / 1ps

module nitrow_tb;

  localparam real PERIOD = 7.5;
  localparam real HIGH = 4.5;
  localparam int WORDS = 32;

  logic       CLK = 1'b0;
  logic       EN = 1'b0;
  logic       WE = 1'b0;
  logic [4:0] A = '0;
  logic [7:0] D = '0;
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

  // Reference memory and the word that Q must hold
  logic [7:0] memory[WORDS];
  logic [7:0] held;
  int checks = 0;
  int failures = 0;
  int seed = 1;
  int randoms = 2000;

  // One access packed as {EN, WE, A, D}
  typedef logic [14:0] access_t;

  access_t queue[$];

  function automatic access_t make_access(logic en, logic we, int address, int data);
    return {en, we, address[4:0], data[7:0]};
  endfunction

  function automatic logic is_enabled(access_t access);
    return access[14];
  endfunction

  function automatic logic is_write(access_t access);
    return access[13];
  endfunction

  function automatic logic [4:0] address_of(access_t access);
    return access[12:8];
  endfunction

  function automatic logic [7:0] data_of(access_t access);
    return access[7:0];
  endfunction

  // Queue the word operations of a march element
  task automatic march_element(bit up, int first_op, logic [7:0] first_data,
                               int second_op, logic [7:0] second_data);
    int address;
    for (int step = 0; step < WORDS; step++) begin
      address = up ? step : WORDS - 1 - step;
      queue.push_back(make_access(1'b1, first_op == 1, address, first_data));
      if (second_op >= 0) queue.push_back(make_access(1'b1, second_op == 1, address, second_data));
    end
  endtask

  // Queue March C- on one data background
  task automatic march_c_minus(logic [7:0] background);
    logic [7:0] inverse;
    inverse = ~background;
    march_element(1, 1, background, -1, 0);
    march_element(1, 0, background, 1, inverse);
    march_element(1, 0, inverse, 1, background);
    march_element(0, 0, background, 1, inverse);
    march_element(0, 0, inverse, 1, background);
    march_element(0, 0, background, -1, 0);
  endtask

  // Drive the pins of the next access during the high phase
  // Every pin first takes a random value and then the next access, both
  // inside the high phase, so every input changes while CLK is high.
  task automatic drive_next(access_t next);
    int first;
    int second;
    first = $urandom_range(300, 1800);
    second = $urandom_range(2000, 4200);
    #(first * 1ps);
    EN = $urandom;
    WE = $urandom;
    A = $urandom;
    D = $urandom;
    #((second - first) * 1ps);
    EN = is_enabled(next);
    WE = is_write(next);
    A = address_of(next);
    D = data_of(next);
  endtask

  // Compare Q with the reference at the end of a cycle
  task automatic check(access_t done);
    if (is_enabled(done) && !is_write(done)) held = memory[address_of(done)];
    if (held === 8'bx) return;
    checks++;
    if (Q !== held) begin
      failures++;
      if (failures <= 10)
        $display("failure at %0t ns: %s of word %0d, Q = %b, expected %b",
                 $realtime, is_enabled(done) ? (is_write(done) ? "write" : "read") : "idle",
                 address_of(done), Q, held);
    end
  endtask

  initial begin
    access_t current;
    access_t next;
    int cycle;

    cycle = 0;

    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("random=%d", randoms));
    void'($urandom(seed));
    for (int word = 0; word < WORDS; word++) memory[word] = 8'bx;
    held = 8'bx;

    // Define every word, then the march and the random accesses
    for (int word = 0; word < WORDS; word++)
      queue.push_back(make_access(1'b1, 1'b1, word, $urandom));
    if ($test$plusargs("march")) begin
      march_c_minus(8'h00);
      march_c_minus(8'h55);
    end
    for (int count = 0; count < randoms; count++)
      queue.push_back(make_access($urandom_range(0, 7) != 0, $urandom, $urandom, $urandom));
    $display("logic bench: %0d accesses, seed %0d", queue.size(), seed);

    // First access set up in the power-up low phase
    current = queue.pop_front();
    EN = is_enabled(current);
    WE = is_write(current);
    A = address_of(current);
    D = data_of(current);
    #(PERIOD - HIGH);

    while (1) begin
      CLK = 1'b1;
      if (queue.size() > 0) next = queue.pop_front();
      else next = make_access(1'b0, 1'b0, 0, 0);
      fork
        drive_next(next);
      join_none
      #(HIGH);
      CLK = 1'b0;
      #(PERIOD - HIGH - 0.1);
      if (is_enabled(current) && is_write(current)) memory[address_of(current)] = data_of(current);
      check(current);
      #0.1;
      cycle++;
      if (cycle % 1000 == 0) $display("logic bench: %0d cycles, %0d failures", cycle, failures);
      if (queue.size() == 0 && !is_enabled(next)) break;
      current = next;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
