* Slice pair
* The latches between pairs at the top level take this copy too, so the latch reaches a deck once.
.include slice.sp
.include decision_latch.sp

.subckt slice_pair VDD VSS HOLDP HOLDN TAPA0 TAPB0 TAPA1 TAPB1 NBP NBIAS PREF LP LN UP UN POP PON
+ CMP CMP_B DEC DEC_B IL IR WR0 WL1

* lower slice, its preamp bias apart so the level above can switch it off
xlower VDD VSS HOLDP HOLDN TAPA0 TAPB0 NBP NBIAS PREF LP LN upper_outp upper_outn CMP CMP_B
+ POP PON IL lower_right lower_flag slice

* upper slice, its lower window edge on its own preamp
xupper VDD VSS HOLDP HOLDN TAPA1 TAPB1 NBIAS NBIAS PREF upper_outp upper_outn UP UN CMP CMP_B
+ upper_outp upper_outn upper_left IR upper_flag slice

xlatch VDD VSS DEC DEC_B lower_right upper_left WR0 WL1 decision_latch

* wire loads
cwire_outp upper_outp VSS 8f $ wire load, preamp output to both windows
cwire_outn upper_outn VSS 8f $ wire load, preamp output to both windows
cwire_right lower_right VSS 4f $ wire load, gated current into the latch
cwire_left upper_left VSS 4f $ wire load, gated current into the latch
.ends slice_pair
