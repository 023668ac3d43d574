* Gray-coded row ROM

* Stored ones are pull-downs and the columns are inverted, so two active rows
* read the OR of their codes. Gray neighbours differ in one bit, so the OR is
* the code of the neighbour that holds that bit and always a valid code.

.subckt rom VDD VSS PRE_B WL0 WR0 WL1 WR1 WL2 WR2 WL3 WR3 WL4 WR4 WL5 WR5 WL6 WR6 WL7 WR7 WL8 WR8 WL9 WR9 WL10 WR10 WL11 WR11 WL12 WR12 WL13 WR13 WL14 WR14 WL15 WR15 G3 G2 G1 G0 V

* row drivers
xnand_a0 row_b0 WL0 mid0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, row edge near 0.1 ns at slow_cold
xnand_b0 mid0 WR0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa0 row_b0 WL0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb0 row_b0 WR0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n0 row0 row_b0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p0 row0 row_b0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row0 row0 VSS 3f $ wire load, row across five columns

xnand_a1 row_b1 WL1 mid1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b1 mid1 WR1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa1 row_b1 WL1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb1 row_b1 WR1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n1 row1 row_b1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p1 row1 row_b1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row1 row1 VSS 3f $ wire load, row across five columns

xnand_a2 row_b2 WL2 mid2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b2 mid2 WR2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa2 row_b2 WL2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb2 row_b2 WR2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n2 row2 row_b2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p2 row2 row_b2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row2 row2 VSS 3f $ wire load, row across five columns

xnand_a3 row_b3 WL3 mid3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b3 mid3 WR3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa3 row_b3 WL3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb3 row_b3 WR3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n3 row3 row_b3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p3 row3 row_b3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row3 row3 VSS 3f $ wire load, row across five columns

xnand_a4 row_b4 WL4 mid4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b4 mid4 WR4 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa4 row_b4 WL4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb4 row_b4 WR4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n4 row4 row_b4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p4 row4 row_b4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row4 row4 VSS 3f $ wire load, row across five columns

xnand_a5 row_b5 WL5 mid5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b5 mid5 WR5 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa5 row_b5 WL5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb5 row_b5 WR5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n5 row5 row_b5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p5 row5 row_b5 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row5 row5 VSS 3f $ wire load, row across five columns

xnand_a6 row_b6 WL6 mid6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b6 mid6 WR6 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa6 row_b6 WL6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb6 row_b6 WR6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n6 row6 row_b6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p6 row6 row_b6 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row6 row6 VSS 3f $ wire load, row across five columns

xnand_a7 row_b7 WL7 mid7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b7 mid7 WR7 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa7 row_b7 WL7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb7 row_b7 WR7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n7 row7 row_b7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p7 row7 row_b7 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row7 row7 VSS 3f $ wire load, row across five columns

xnand_a8 row_b8 WL8 mid8 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b8 mid8 WR8 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa8 row_b8 WL8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb8 row_b8 WR8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n8 row8 row_b8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p8 row8 row_b8 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row8 row8 VSS 3f $ wire load, row across five columns

xnand_a9 row_b9 WL9 mid9 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b9 mid9 WR9 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa9 row_b9 WL9 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb9 row_b9 WR9 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n9 row9 row_b9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p9 row9 row_b9 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row9 row9 VSS 3f $ wire load, row across five columns

xnand_a10 row_b10 WL10 mid10 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b10 mid10 WR10 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa10 row_b10 WL10 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb10 row_b10 WR10 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n10 row10 row_b10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p10 row10 row_b10 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row10 row10 VSS 3f $ wire load, row across five columns

xnand_a11 row_b11 WL11 mid11 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b11 mid11 WR11 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa11 row_b11 WL11 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb11 row_b11 WR11 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n11 row11 row_b11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p11 row11 row_b11 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row11 row11 VSS 3f $ wire load, row across five columns

xnand_a12 row_b12 WL12 mid12 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b12 mid12 WR12 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa12 row_b12 WL12 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb12 row_b12 WR12 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n12 row12 row_b12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p12 row12 row_b12 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row12 row12 VSS 3f $ wire load, row across five columns

xnand_a13 row_b13 WL13 mid13 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b13 mid13 WR13 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa13 row_b13 WL13 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb13 row_b13 WR13 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n13 row13 row_b13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p13 row13 row_b13 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row13 row13 VSS 3f $ wire load, row across five columns

xnand_a14 row_b14 WL14 mid14 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b14 mid14 WR14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa14 row_b14 WL14 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb14 row_b14 WR14 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n14 row14 row_b14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p14 row14 row_b14 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row14 row14 VSS 3f $ wire load, row across five columns

xnand_a15 row_b15 WL15 mid15 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_b15 mid15 WR15 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_pa15 row_b15 WL15 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xnand_pb15 row_b15 WR15 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch load near 10 fF
xrow_n15 row15 row_b15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xrow_p15 row15 row_b15 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire_row15 row15 VSS 3f $ wire load, row across five columns

* bit cells, one pull-down for each stored one, 1.5u to discharge a column
* past the output trip within about 0.1 ns at slow_cold
* The cells of each column share a foot that PRE_B grounds, so no column
* discharges before the decision latches have resolved. A pair that was
* undecided for a while then leaves exactly one Gray word, while the rows
* themselves are valid as early as the latches allow.
xcell_v_0 col_v row0 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_1 col_g0 row1 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_1 col_v row1 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_2 col_g1 row2 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_2 col_g0 row2 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_2 col_v row2 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_3 col_g1 row3 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_3 col_v row3 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_4 col_g2 row4 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_4 col_g1 row4 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_4 col_v row4 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_5 col_g2 row5 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_5 col_g1 row5 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_5 col_g0 row5 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_5 col_v row5 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_6 col_g2 row6 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_6 col_g0 row6 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_6 col_v row6 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_7 col_g2 row7 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_7 col_v row7 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_8 col_g3 row8 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_8 col_g2 row8 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_8 col_v row8 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_9 col_g3 row9 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_9 col_g2 row9 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_9 col_g0 row9 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_9 col_v row9 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_10 col_g3 row10 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_10 col_g2 row10 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_10 col_g1 row10 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_10 col_g0 row10 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_10 col_v row10 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_11 col_g3 row11 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g2_11 col_g2 row11 foot_g2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_11 col_g1 row11 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_11 col_v row11 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_12 col_g3 row12 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_12 col_g1 row12 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_12 col_v row12 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_13 col_g3 row13 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g1_13 col_g1 row13 foot_g1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_13 col_g0 row13 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_13 col_v row13 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_14 col_g3 row14 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g0_14 col_g0 row14 foot_g0 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_14 col_v row14 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_g3_15 col_g3 row15 foot_g3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xcell_v_15 col_v row15 foot_v VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* column feet, wide against the cell in series
xfoot_g3 foot_g3 PRE_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ up to 16 cells on one column
xfoot_g2 foot_g2 PRE_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfoot_g1 foot_g1 PRE_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfoot_g0 foot_g0 PRE_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfoot_v foot_v PRE_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* column precharge (0.6u, columns recharge well within the 2 ns of precharge),
* long weak keepers against leakage that a cell overrides, and output inverters
* with a 2.5u PMOS for the register inputs and wire
xpre_g3 col_g3 PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_g3 col_g3 G3 VDD VDD sg13_lv_pmos w=0.22u l=1u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xout_ng3 G3 col_g3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xout_pg3 G3 col_g3 VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
cwire_col_g3 col_g3 VSS 8f $ wire load, column along sixteen rows

xpre_g2 col_g2 PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_g2 col_g2 G2 VDD VDD sg13_lv_pmos w=0.22u l=1u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xout_ng2 G2 col_g2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xout_pg2 G2 col_g2 VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
cwire_col_g2 col_g2 VSS 8f $ wire load, column along sixteen rows

xpre_g1 col_g1 PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_g1 col_g1 G1 VDD VDD sg13_lv_pmos w=0.22u l=1u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xout_ng1 G1 col_g1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xout_pg1 G1 col_g1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
cwire_col_g1 col_g1 VSS 8f $ wire load, column along sixteen rows

xpre_g0 col_g0 PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_g0 col_g0 G0 VDD VDD sg13_lv_pmos w=0.22u l=1u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xout_ng0 G0 col_g0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xout_pg0 G0 col_g0 VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
cwire_col_g0 col_g0 VSS 8f $ wire load, column along sixteen rows

xpre_v col_v PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep_v col_v V VDD VDD sg13_lv_pmos w=0.22u l=1u as=0.0748p ad=0.0748p ps=1.12u pd=1.12u
xout_nv V col_v VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xout_pv V col_v VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
cwire_col_v col_v VSS 8f $ wire load, column along sixteen rows

.ends rom
