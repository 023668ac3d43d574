* Constant-gm bias
.subckt bias VDD VSS NBIAS PBIAS

* output diodes, four units on each line to speed up settling under the gate loads
xnout1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS unit, 5 uA
xnout2 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS unit, 5 uA
xnout3 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS unit, 5 uA
xnout4 NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS unit, 5 uA
xpout1 PBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA
xpout2 PBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA
xpout3 PBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA
xpout4 PBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA

* PMOS units feeding the NMOS diodes
xpmir1 NBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA
xpmir2 NBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA
xpmir3 NBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA
xpmir4 NBIAS PBIAS VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS unit, 5 uA

* thirty-two NMOS units over the resistor
xnbig PBIAS NBIAS src VSS sg13_lv_nmos w=64u l=1u ng=16 as=10.88p ad=12.24p ps=73.44u pd=82.16u $ eight times the current density ratio, keeps the loop gain low
xrset src VSS VSS rppd w=1u l=23.6u b=0 $ about 6.3 kohm, 5 uA per unit at typ

* start-up branch
xpweak sense VSS VDD VDD sg13_lv_pmos w=0.5u l=7u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long and narrow, trips the start-up at about half the unit current
xnsense sense NBIAS VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit copy, outweighs the pull-up once NBIAS is up
xninject PBIAS sense NBIAS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slews both gate loads within a few hundred ns
.ends bias
