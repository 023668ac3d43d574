* Clock phase generator
.subckt clock_gen VDD VSS CLK TRK TRK_B CMP CMP_B DEC DEC_B PRE_B OCK DCLK

* input stage
xnin clkb CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives TRK alone
xpin clkb CLK VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnchain clkc CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ separate input for the delay chains
xpchain clkc CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnclk clkd clkc VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feeds the output clock chain
xpclk clkd clkc VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* track phases for the booster
xntrk TRK clkb VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ booster gates and kick chain, about 40 fF
xptrk TRK clkb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xntrkb TRK_B CLK VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one stage from the pin, so the NMOS switches open first
xptrkb TRK_B CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* comparator strobe, six slow stages after CLK_B
xndc1 dc1 clkc VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets about 0.15 ns a stage at slow_cold
xpdc1 dc1 clkc VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc1a dc1a dc1 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two more stages hold CMP until the preamps and mirrors have settled
xpdc1a dc1a dc1 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc1b dc1b dc1a VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc1b dc1b dc1a VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc2 dc2 dc1b VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets about 0.15 ns a stage at slow_cold
xpdc2 dc2 dc1b VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc3 dc3 dc2 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets about 0.15 ns a stage at slow_cold
xpdc3 dc3 dc2 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc4 dc4 dc3 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets about 0.15 ns a stage at slow_cold
xpdc4 dc4 dc3 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xncmpt1 cmpt1 dc4 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taper toward the 16 comparator tails
xpcmpt1 cmpt1 dc4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncmpt2 cmpt2 cmpt1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcmpt2 cmpt2 cmpt1 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xncmpb CMP_B cmpt2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ about 0.9 pF of tail gates
xpcmpb CMP_B cmpt2 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ 4 um fingers
xncmp CMP cmpt1 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u $ about 0.3 pF of second tails
xpcmp CMP cmpt1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* decision strobe, six more slow stages
xndc5 dc5 dc4 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets about 0.45 ns after CMP, once the flags are valid
xpdc5 dc5 dc4 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc6 dc6 dc5 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc6 dc6 dc5 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc7 dc7 dc6 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc7 dc7 dc6 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc8 dc8 dc7 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc8 dc8 dc7 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc9 dc9 dc8 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc9 dc9 dc8 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndc10 dc10 dc9 VSS VSS sg13_lv_nmos w=0.5u l=0.31u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdc10 dc10 dc9 VDD VDD sg13_lv_pmos w=1.5u l=0.31u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndecb DEC_B dc10 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 120 fF of latch resets
xpdecb DEC_B dc10 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndec1 dec1 dc10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdec1 dec1 dc10 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndec DEC dec1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 120 fF of latch resets
xpdec DEC dec1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnpre PRE_B dec1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ beside the DEC driver, sized so that its 30 fF switches with DEC
xppre PRE_B dec1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output clock, seven slow stages after CLK
xndo1 do1 clkd VSS VSS sg13_lv_nmos w=0.5u l=0.27u as=0.17p ad=0.17p ps=1.68u pd=1.68u 
xpdo1 do1 clkd VDD VDD sg13_lv_pmos w=1.5u l=0.27u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndo2 do2 do1 VSS VSS sg13_lv_nmos w=0.5u l=0.27u as=0.17p ad=0.17p ps=1.68u pd=1.68u 
xpdo2 do2 do1 VDD VDD sg13_lv_pmos w=1.5u l=0.27u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndo2a do2a do2 VSS VSS sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ four more stages give the later rows time to reach the register
xpdo2a do2a do2 VDD VDD sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndo2b do2b do2a VSS VSS sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdo2b do2b do2a VDD VDD sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndo2c do2c do2b VSS VSS sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdo2c do2c do2b VDD VDD sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndo2d do2d do2c VSS VSS sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdo2d do2d do2c VDD VDD sg13_lv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xndo3 do3 do2d VSS VSS sg13_lv_nmos w=0.5u l=0.27u as=0.17p ad=0.17p ps=1.68u pd=1.68u 
xpdo3 do3 do2d VDD VDD sg13_lv_pmos w=1.5u l=0.27u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnock OCK do3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 15 fF of register clocks and the pad buffer
xpock OCK do3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndclk1 dclk1 OCK VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper toward the pad
xpdclk1 dclk1 OCK VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xndclk DCLK dclk1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 1 pF pad load in about 60 ps
xpdclk DCLK dclk1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ 4 um fingers

cwire_cmp CMP VSS 20f $ wire load, strobe across 16 slices
cwire_cmpb CMP_B VSS 20f $ wire load, strobe across 16 slices
cwire_dec DEC VSS 20f $ wire load, strobe across 15 latches
cwire_decb DEC_B VSS 20f $ wire load, strobe across 15 latches
.ends clock_gen
