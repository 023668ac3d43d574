* Output register

.subckt output_register VDD VSS OCK RST_B G3 G2 G1 G0 V D3 D2 D1 D0

* Gray to binary
* B0 = B1 xor G0 is formed as B2 xor (G1 xor G0), two XORs deep, because the
* ripple through three sg13g2_xor2_1 misses setup to OCK at slow_cold.
xgray2 B2 G3 G2 VDD VSS sg13g2_xor2_1
xgray1 B1 B2 G1 VDD VSS sg13g2_xor2_1
xgray10 B10 G1 G0 VDD VSS sg13g2_xor2_1
xgray0 B0 B2 B10 VDD VSS sg13g2_xor2_1

* hold the previous code on an empty row
xhold3 N3 D3 G3 V VDD VSS sg13g2_mux2_1
xhold2 N2 D2 B2 V VDD VSS sg13g2_mux2_1
xhold1 N1 D1 B1 V VDD VSS sg13g2_mux2_1
xhold0 N0 D0 B0 V VDD VSS sg13g2_mux2_1

* flops
xflop3 D3 OCK N3 RST_B VDD VSS sg13g2_dfrbpq_1
xflop2 D2 OCK N2 RST_B VDD VSS sg13g2_dfrbpq_1
xflop1 D1 OCK N1 RST_B VDD VSS sg13g2_dfrbpq_1
xflop0 D0 OCK N0 RST_B VDD VSS sg13g2_dfrbpq_1
cwire_ock OCK VSS 6f $ wire load, clock along four flops
cwire_valid V VSS 4f $ wire load, select along four muxes

.ends output_register
