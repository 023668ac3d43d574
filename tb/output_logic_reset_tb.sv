// Output logic reset test

`timescale 1ns / 1ps

module output_logic_reset_tb;

  localparam realtime STEP = 0.25;
  localparam realtime RELEASE = 9.3;
  localparam realtime STOP = 60.0;

  logic       OCK = 1'b0;
  logic       RST_B;
  logic [3:0] G = 'x;
  logic       V = 1'bx;
  wire  [3:0] D;
  wire        DCLK;

  int seed = 3;
  int samples = 0;
  int unknowns = 0;

  output_logic dut (.OCK, .RST_B, .G, .V, .D, .DCLK);

  // assert reset at time zero with the rows still unknown
  initial RST_B = 1'b0;

  // run OCK from the start, rising at 2.6 ns of each 4 ns period
  initial begin
    #0.6;
    forever begin
      #2.0 OCK = 1'b1;
      #2.0 OCK = 1'b0;
    end
  end

  // release reset between clock edges, then present an empty row and random valid ones
  initial begin
    #(RELEASE) RST_B = 1'b1;
    #0.8 G = '0;
    V = 1'b0;
    #4.0;
    forever begin
      G = 4'($random(seed));
      V = 1'b1;
      #4.0;
    end
  end

  // count unknown output bits from time zero on
  initial begin
    #0.05;
    while ($realtime < STOP) begin
      logic [4:0] outputs;
      outputs = {DCLK, D};
      samples++;
      for (int index = 0; index < 5; index++)
        if ($isunknown(outputs[index])) begin
          unknowns++;
          $display("UNKNOWN at %0.3f ns: D %b DCLK %b, RST_B %b", $realtime, D, DCLK, RST_B);
        end
      #(STEP);
    end
    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
