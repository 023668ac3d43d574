* Window current

.subckt window VDD VSS LP LN UP UN NBIAS IWG

* lower pair, on above threshold c
xl1 IWG LP sl VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um2 for offset, small gate load on the preamp
xl2 dump LN sl VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* upper pair, on below threshold c+1
xu1 IWG UN su VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xu2 dump UP su VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tails, 3 units each
xtl tl NBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ IB = 15 uA, 3 bias units
xtu tu NBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* tail cascodes
* The common source follows the higher gate up to the diode level, so the tails are cascoded to hold IB within 10% at 1.32 V.
xcl sl ncas tl VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ holds the tail drain at 0.2 to 0.3 V
xcu su ncas tu VSS sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrc VDD ncas VSS rppd w=0.5u l=100u b=0 $ 8 to 14 uA into the cascode diode over the corners
xnc ncas ncas VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low W/L sets the cascode gate one overdrive above its source

* summing diode
xd IWG IWG VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.25 um for an fT near 5 GHz, because IWG carries ten times its gate

* dump diode for the outer devices
* The outer drains go to a half-size diode rather than VDD, so both sides of a pair see about the same drain voltage and DIBL does not shift the window edges.
xdd dump dump VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the summing diode, carries 2 IB - Iw

.ends window
