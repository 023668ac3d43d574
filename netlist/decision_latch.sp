* Decision latch

* The sense inverters trip at 0.36 to 0.42 V over the corners. That lies
* between a losing node, whose current is sunk by the winner's fully driven
* transistor (0.07 V at typ, 0.09 V at fast_hot_low), and an undecided node, where each side sinks its
* own copy current at one gate-source voltage (0.5 V or more at 20 uA).
* An unresolved pair therefore raises both WA and WB and never neither.
* The sense NMOS is long like the pair, so both thresholds move together.
* DEC is used only to pull the sense nodes back up quickly during reset.

.subckt decision_latch VDD VSS DEC DEC_B IA IB WA WB

* reset both nodes while DEC is low
xreset_a IA DEC_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sinks a 30 uA copy under 0.1 V at slow_cold
xreset_b IB DEC_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cross-coupled pair
xcross_a IA IB VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, so an undecided pair sits above the sense threshold
xcross_b IB IA VSS VSS sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense inverters with a low threshold
xsense_na sense_a IA VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for a low threshold, small gate on the latch node
xsense_pa sense_a IA VDD VDD sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u $ trip near 0.4 V
xrestore_a sense_a DEC VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast return to high during reset
xsense_nb sense_b IB VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_pb sense_b IB VDD VDD sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xrestore_b sense_b DEC VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output drivers
xdrive_na WA sense_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ low trip, so a losing row drops early
xdrive_pa WA sense_a VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ row driver input and wire, about 10 fF
xdrive_nb WB sense_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdrive_pb WB sense_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends decision_latch
