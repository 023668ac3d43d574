* Converter slice
* The load preamps that benches place beside a pair take this copy too, so the preamp reaches a deck once.
.include preamp.sp

.subckt slice VDD VSS HOLDP HOLDN TAPA TAPB NBP NBW PREF LP LN UP UN CMP CMP_B POP PON IL IR FLAG

xpre VDD VSS HOLDP HOLDN TAPA TAPB NBP PREF POP PON preamp
xwin VDD VSS LP LN UP UN NBW iwg window
xcmp VDD VSS iwg PREF CMP CMP_B FLAG flag_b IL IR current_comparator

* wire loads
cwire_pop POP VSS 10f $ wire load, to this and the lower slice
cwire_pon PON VSS 10f $ wire load, to this and the lower slice
cwire_iwg iwg VSS 5f $ wire load, diode to comparator and copies
cwire_flag flag_b VSS 5f $ wire load, to both switches

.ends slice
