* Clock phase generator
.subckt clock_gen VDD VSS CLK TRK TRK_B CMP CMP_B DEC DEC_B PRE_B OCK DCLK

* buffer the pin
xnclock_b clock_b CLK VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the TRK driver alone
xpclock_b clock_b CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xndelay_in delay_in CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ separate input for both delay chains
xpdelay_in delay_in CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drive the track-and-hold switches
* TRK_B is one stage from the pin, so the NMOS switches open before TRK turns the PMOS switches off.
xntrk_b TRK_B CLK VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ booster gates and kick chain, about 40 fF
xptrk_b TRK_B CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xntrk TRK clock_b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ same load as TRK_B
xptrk TRK clock_b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* delay the sampling edge
xnstrobe1 strobe1 delay_in VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel for about 0.15 ns a stage at slow_cold
xpstrobe1 strobe1 delay_in VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe2 strobe2 strobe1 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe2 strobe2 strobe1 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe3 strobe3 strobe2 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe3 strobe3 strobe2 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe4 strobe4 strobe3 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe4 strobe4 strobe3 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe5 strobe5 strobe4 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe5 strobe5 strobe4 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe6 strobe6 strobe5 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe6 strobe6 strobe5 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe7 strobe7 strobe6 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe7 strobe7 strobe6 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe8 strobe8 strobe7 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe8 strobe8 strobe7 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe9 strobe9 strobe8 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe9 strobe9 strobe8 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe10 strobe10 strobe9 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe10 strobe10 strobe9 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe11 strobe11 strobe10 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe11 strobe11 strobe10 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe12 strobe12 strobe11 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe12 strobe12 strobe11 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe13 strobe13 strobe12 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe13 strobe13 strobe12 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnstrobe14 strobe14 strobe13 VSS VSS sg13_lv_nmos w=0.5u l=0.28u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpstrobe14 strobe14 strobe13 VDD VDD sg13_lv_pmos w=1.5u l=0.28u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive the comparator strobes
xncmp_b_split cmp_b_split strobe4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcmp_b_split cmp_b_split strobe4 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncmp_b_taper cmp_b_taper cmp_b_split VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpcmp_b_taper cmp_b_taper cmp_b_split VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xncmp_b CMP_B cmp_b_taper VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u $ about 0.2 pF of comparator gates and rail, falls in about 40 ps at slow_cold, 6 um fingers
xpcmp_b CMP_B cmp_b_taper VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
xncmp_taper cmp_taper strobe4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpcmp_taper cmp_taper strobe4 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xncmp CMP cmp_taper VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ second-stage resets and keepers with the rail, about 0.15 pF
xpcmp CMP cmp_taper VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* drive the latch strobes
* DEC follows the flags by about 0.1 ns, so the latches integrate settled copy currents and not the order in which the flags arrived.
xndec_b_split dec_b_split strobe8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdec_b_split dec_b_split strobe8 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndec_b_taper dec_b_taper dec_b_split VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdec_b_taper dec_b_taper dec_b_split VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndec_b DEC_B dec_b_taper VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fifteen latch resets with the rail, about 75 fF
xpdec_b DEC_B dec_b_taper VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xndec_taper dec_taper strobe8 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdec_taper dec_taper strobe8 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndec DEC dec_taper VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fifteen sense restores with the rail, about 80 fF
xpdec DEC dec_taper VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* drive the ROM precharge
xnpre_taper pre_taper strobe14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppre_taper pre_taper strobe14 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpre_b PRE_B pre_taper VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharge and row gates of the ROM, about 60 fF
xppre_b PRE_B pre_taper VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* delay the rising edge for the register
* OCK waits for the Gray decode, which follows the ROM's evaluate phase, and still rises well before PRE_B falls.
xnoutput1 output1 delay_in VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput1 output1 delay_in VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput2 output2 output1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput2 output2 output1 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput3 output3 output2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput3 output3 output2 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput4 output4 output3 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput4 output4 output3 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput5 output5 output4 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput5 output5 output4 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput6 output6 output5 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput6 output6 output5 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput7 output7 output6 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput7 output7 output6 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnoutput8 output8 output7 VSS VSS sg13_lv_nmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpoutput8 output8 output7 VDD VDD sg13_lv_pmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* drive the register and pad clocks
xnock OCK output8 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four register clocks and the pad taper
xpock OCK output8 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xndclk_taper dclk_taper OCK VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpdclk_taper dclk_taper OCK VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xndclk DCLK dclk_taper VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u $ 1 pF pad load in about 60 ps, 4 um fingers
xpdclk DCLK dclk_taper VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u

cwire_cmp CMP VSS 20f $ wire load, strobe across 16 slices
cwire_cmpb CMP_B VSS 20f $ wire load, strobe across 16 slices
cwire_dec DEC VSS 20f $ wire load, strobe across 15 latches
cwire_decb DEC_B VSS 20f $ wire load, strobe across 15 latches
cwire_preb PRE_B VSS 10f $ wire load, precharge along the ROM
.ends clock_gen
