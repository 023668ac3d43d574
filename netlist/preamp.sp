* Threshold preamplifier

.subckt preamp VDD VSS INP INN TAPA TAPB NBIAS PBIAS OUTP OUTN

* pair 1, input against its own tap
xm1 OUTN INP s1 VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u $ 6 um2 for the 3.2 mV offset line, short and wide for gm/ID
xm2 OUTP TAPA s1 VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* pair 2, mirrored tap against the other input
xm3 OUTN TAPB s2 VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xm4 OUTP INN s2 VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* tails
xt1 s1 NBIAS VSS VSS sg13_lv_nmos w=26u l=1u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u $ 13 bias units, 65 uA at typ, held by the power limit
xt2 s2 NBIAS VSS VSS sg13_lv_nmos w=26u l=1u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u

* local gate line for the sources
* The sources run at a gm/ID near 7 for a small current mismatch, which the PBIAS level cannot give.
* A bias unit therefore feeds a diode of the source finger, so the source current still tracks the unit.
xtd pg NBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS bias unit
xsd pg pg VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ one source finger

* sources beside the loads
xs1 OUTP pg VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=6 as=0.592p ad=0.456p ps=6.16u pd=4.68u $ six diode fingers, 30 uA at typ, output common mode 0.1 V lower for the window pairs, gain 3.0 at slow_hot
xs2 OUTN pg VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=6 as=0.592p ad=0.456p ps=6.16u pd=4.68u

* loads
xr1 VDD OUTP VSS rppd w=0.5u l=19.3u b=0 $ gain 3.0 at slow_hot
xr2 VDD OUTN VSS rppd w=0.5u l=19.3u b=0

* Miller neutralisation on the hold side
* Each input's gate-drain charge is offset by an off device from the opposite output, so a settling preamp does not move the held value.
* The taps get none, because a second device per output loads it and doubled the common-mode kick into the ladder.
xn1 INP OUTP INP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ 1 mV droop after a full-scale step at slow_cold, 12u overshoots
xn4 INN OUTN INN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

.ends preamp
