// Output logic

module output_logic (
  input  logic       OCK,
  input  logic       RST_B,
  input  logic [3:0] G,
  input  logic       V,
  output logic [3:0] D,
  output logic       DCLK
);

  logic [3:0] binary;
  logic [3:0] next;

  // decode Gray to binary
  assign binary[3] = G[3];
  assign binary[2] = G[3] ^ G[2];
  assign binary[1] = binary[2] ^ G[1];
  assign binary[0] = binary[2] ^ (G[1] ^ G[0]);

  // keep the previous code on an empty row
  assign next = V ? binary : D;

  // register the code
  always_ff @(posedge OCK or negedge RST_B)
    if (!RST_B)
      D <= '0;
    else
      D <= next;

  // forward the clock beside the code
  assign DCLK = OCK;

endmodule
