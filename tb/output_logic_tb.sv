// Output logic testbench

`timescale 1ns / 1ps

module output_logic_tb;

  localparam int RANDOM_CYCLES = 400;
  localparam int RESET_CYCLE = 200;

  logic       OCK = 1'b0;
  logic       RST_B;
  logic [3:0] G = '0;
  logic       V = 1'b0;
  wire  [3:0] D;
  wire        DCLK;

  logic [3:0] expected = '0;
  int seed = 1;
  int checks = 0;
  int failures = 0;

  output_logic dut (.OCK, .RST_B, .G, .V, .D, .DCLK);

  // reference model of the decoder
  function automatic logic [3:0] binary_of(logic [3:0] gray);
    logic [3:0] binary;
    for (int index = 0; index < 4; index++)
      binary[index] = ^(gray >> index);
    return binary;
  endfunction

  function automatic logic [3:0] gray_of(int code);
    return 4'(code ^ (code >> 1));
  endfunction

  // compare the outputs with the model
  task automatic check(string label);
    checks++;
    if (D !== expected || DCLK !== OCK) begin
      failures++;
      $display("FAIL at %0.3f ns, %s: G %b V %b RST_B %b, D %b expected %b, DCLK %b OCK %b",
               $realtime, label, G, V, RST_B, D, expected, DCLK, OCK);
    end
  endtask

  // run one conversion, timed from the sampling edge as in the slow plan
  // RST_B takes its new level at 1.3 ns, between clock edges, to exercise the asynchronous reset.
  task automatic cycle(logic [3:0] gray, logic valid, logic reset_b = 1'b1);
    #0.6 OCK = 1'b0;
    check("OCK low");
    #0.7 RST_B = reset_b;
    if (!reset_b)
      expected = '0;
    #0.1 check("reset level");
    #0.7 G = gray;
    V = valid;
    #0.4 check("before OCK");
    #0.1 OCK = 1'b1;
    if (RST_B && V)
      expected = binary_of(G);
    #0.3 G = '0;
    V = 1'b0;
    #0.6 check("after OCK");
    #0.5;
  endtask

  initial begin
    // hold reset over the first conversions
    $display("reset from time zero");
    RST_B = 1'b0;
    cycle(gray_of(5), 1'b1, 1'b0);
    cycle(gray_of(9), 1'b1, 1'b0);

    // decode every Gray word
    $display("every Gray word");
    for (int code = 0; code < 16; code++)
      cycle(gray_of(code), 1'b1);

    // keep each code over empty rows
    $display("empty rows after every code");
    for (int code = 15; code >= 0; code--) begin
      cycle(gray_of(code), 1'b1);
      cycle(4'b0000, 1'b0);
      cycle(4'($random(seed)), 1'b0);
    end

    // random rows with a reset in the middle
    $display("random rows, %0d conversions", RANDOM_CYCLES);
    for (int index = 0; index < RANDOM_CYCLES; index++) begin
      logic reset_b;
      reset_b = !(index >= RESET_CYCLE && index < RESET_CYCLE + 3);
      cycle(4'($random(seed)), ($random(seed) & 3) != 0, reset_b);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
