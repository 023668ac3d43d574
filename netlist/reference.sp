* Comparator reference line

.subckt reference VDD VSS NBIAS PREF

* self-cascoded sink, five units against the window tail's four
* It is drawn like a window tail, so Iref / IB stays 1.25 over the corners.
xtail tail NBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u $ 1.25 IB
xcasc PREF NBIAS tail VSS sg13_lv_nmos w=40u l=1u ng=10 as=7.48p ad=7.48p ps=48.38u pd=48.38u $ four times the lower device

* diode drawn like the window's summing diode
xdiode PREF PREF VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u
.ends reference
