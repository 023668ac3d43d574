* Threshold preamplifier

.subckt preamp VDD VSS INP INN TAPA TAPB NBIAS PBIAS OUTP OUTN

* pair 1, input against its own tap
xm1 OUTN INP s1 VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u $ 8 um2 for offset, 0.5 um keeps VGS low for the 0.66 V tap
xm2 OUTP TAPA s1 VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u

* pair 2, mirrored tap against the other input
xm3 OUTN TAPB s2 VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u
xm4 OUTP INN s2 VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u

* tails, 10 units each
xt1 s1 NBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u $ 50 uA, 10 bias units as 2 um fingers like the unit, because 5 um fingers carry about 20% more
xt2 s2 NBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=10 as=3.74p ad=3.74p ps=25.74u pd=25.74u

* sources beside the loads
xs1 OUTP PBIAS VDD VDD sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.06u pd=57.06u $ 40 uA, 8 bias units, four fifths of the output current, so gain 4 fits in a 0.3 V drop at slow_hot
xs2 OUTN PBIAS VDD VDD sg13_lv_pmos w=48u l=1u ng=8 as=9.18p ad=9.18p ps=57.06u pd=57.06u

* loads
xr1 VDD OUTP VSS rppd w=0.5u l=45u b=0 $ about 23 kohm, gain 4.1 at slow_hot with the output resistances
xr2 VDD OUTN VSS rppd w=0.5u l=45u b=0

.ends preamp
