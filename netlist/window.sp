* Window current

.subckt window VDD VSS LP LN UP UN NBIAS IWG

* lower pair, on above threshold c
xl1 IWG LP sl VSS sg13_lv_nmos w=6u l=0.29u ng=2 as=1.28p ad=1.02p ps=8.36u pd=6.68u $ 1.7 um2 for the 1 mV offset line, wide for a low VGS under the summing diode
xl2 dump LN sl VSS sg13_lv_nmos w=6u l=0.29u ng=2 as=1.28p ad=1.02p ps=8.36u pd=6.68u

* upper pair, on below threshold c+1
xu1 IWG UN su VSS sg13_lv_nmos w=6u l=0.29u ng=2 as=1.28p ad=1.02p ps=8.36u pd=6.68u
xu2 dump UP su VSS sg13_lv_nmos w=6u l=0.29u ng=2 as=1.28p ad=1.02p ps=8.36u pd=6.68u

* self-cascoded tails
* Both devices of each tail sit on NBIAS, so the tails need no cascode bias of their own. The wide upper device holds the unit-sized lower one near 0.1 V and takes the swing of the common source.
xtl tl NBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ 4 bias units
xcl sl NBIAS tl VSS sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ 4x the lower device, IB 15 uA at typ and slow_hot, 9.4 uA at slow_cold
xtu tu NBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xcu su NBIAS tu VSS sg13_lv_nmos w=32u l=1u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u

* summing diode
xd IWG IWG VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u $ wide for a low VSG, IWG sits only just above the pairs' common source at slow_cold

* dump diode for the outer devices
* The outer drains go to a diode rather than VDD, so both sides of a pair see about the same drain voltage and DIBL does not shift the window edges.
xdd dump dump VDD VDD sg13_lv_pmos w=4u l=0.25u ng=2 as=0.85p ad=0.68p ps=6.02u pd=4.68u $ half the summing diode, carries 2 IB - Iw

.ends window
