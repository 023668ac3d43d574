* Track-and-hold
.subckt track_hold VDD VSS VINP VINN TRK TRK_B HOLDP HOLDN

* main transmission gates
xnmainp VINP gn HOLDP VSS sg13_lv_nmos w=24u l=0.13u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ under 210 ohm with the PMOS from 0.6 to 1.0 V at slow_cold, 8 um fingers
xpmainp VINP gp HOLDP VDD sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ carries the low end of the range
xnmainn VINN gn HOLDN VSS sg13_lv_nmos w=24u l=0.13u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ same as the other side
xpmainn VINN gp HOLDN VDD sg13_lv_pmos w=24u l=0.13u ng=3 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ same as the other side

* half-size dummies on the hold side
xndump HOLDP kp HOLDP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ half the main NMOS
xpdump HOLDP kn HOLDP VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ half the main PMOS
xndumn HOLDN kp HOLDN VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ half the main NMOS
xpdumn HOLDN kn HOLDN VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u $ half the main PMOS

* hold capacitors, a third of the hold node
xchp HOLDP VSS cap_cmim w=14u l=14u $ about 0.3 pF
xchn HOLDN VSS cap_cmim w=14u l=14u $ about 0.3 pF
cwire_holdp HOLDP VSS 30f $ wire load, hold rail across 16 slices
cwire_holdn HOLDN VSS 30f $ wire load, hold rail across 16 slices

* delayed kick phases, also the dummy gates
xnkn1 kn1 TRK VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, leaves time to precharge the gate line
xpkn1 kn1 TRK VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnkn2 kn2 kn1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, leaves time to precharge the gate line
xpkn2 kn2 kn1 VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnkn3 kn3 kn2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
xpkn3 kn3 kn2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkn4 kn kn3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak on purpose, a slow kick keeps the boost node from overshooting
xpkn4 kn kn3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnkp1 kp1 TRK_B VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, leaves time to precharge the gate line
xpkp1 kp1 TRK_B VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnkp2 kp2 kp1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel, leaves time to precharge the gate line
xpkp2 kp2 kp1 VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnkp3 kp3 kp2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ delay stage
xpkp3 kp3 kp2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnkp4 kp kp3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak on purpose, a slow kick keeps the boost node from overshooting
xpkp4 kp kp3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS gate booster, VDD then one kick of about 0.14 VDD
* The kick is kept small so that the NMOS gate stays under 1.5 V at fast_cold, because the bulk is the substrate.
xpcharge bst kn2 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ precharges the boost node, off two stages before the kick
xpgate gn TRK_B bst bst sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ own well on the boost node
xngate gn TRK_B VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens the NMOS switches at the sampling edge
xcboostn bst kn cap_cmim w=2.3u l=2.3u $ about a seventh of the gate line

* PMOS gate booster, VSS then one kick of about -0.14 VDD
xncharge neg kp2 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ precharges the boost node, off two stages before the kick
xngatep gp TRK neg VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ passes the negative level during track
xpgatep gp TRK VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ opens the PMOS switches at the sampling edge
xcboostp neg kp cap_cmim w=2.3u l=2.3u $ about a seventh of the gate line
.ends track_hold
