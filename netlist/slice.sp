* Converter slice

.subckt slice VDD VSS HOLDP HOLDN TAPA TAPB NBP NBW PBIAS LP LN UP UN CMP CMP_B POP PON IL IR FLAG

xpre VDD VSS HOLDP HOLDN TAPA TAPB NBP PBIAS POP PON preamp
xwin VDD VSS LP LN UP UN NBW iwg window
xcmp VDD VSS iwg PBIAS CMP CMP_B FLAG flag_b current_comparator

* gated 4x copies to the decision latches
xcl cl iwg VDD VDD sg13_lv_pmos w=16u l=0.25u ng=4 as=3.06p ad=3.06p ps=19.53u pd=19.53u $ 4x the window diode
xsl IL flag_b cl VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ small drop at 120 uA
xcr cr iwg VDD VDD sg13_lv_pmos w=16u l=0.25u ng=4 as=3.06p ad=3.06p ps=19.53u pd=19.53u
xsr IR flag_b cr VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u

* wire loads
cwire_pop POP VSS 10f $ wire load, to this and the lower slice
cwire_pon PON VSS 10f $ wire load, to this and the lower slice
cwire_iwg iwg VSS 5f $ wire load, diode to comparator and copies
cwire_flag flag_b VSS 5f $ wire load, to both switches

.ends slice
