* Current comparator

.subckt current_comparator VDD VSS IWG PREF CMP CMP_B FLAG FLAG_B IL IR

* window copy and reference
xcopy ca IWG VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u $ 1x copy, same as the window diode, 2 um2 for the offset line
xref cb PREF VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u $ copy of the reference diode, which carries 1.25 IB

* drain dummies
* Each cascode source carries the drain of the other side's source device as well as its own. A common-mode kick of the load nodes then moves both cascode sources alike, so the kick stays common mode.
xmatcha ca VDD VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u
xmatchb cb VDD VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u

* cascodes with grounded gates
* The cascodes keep the kick of the first stage off IWG and hold the copy near the diode's own VDS.
xcasa xa VSS ca VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ small drain on the load node
xcasb xb VSS cb VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* matched loads
xra xa VSS VSS rppd w=0.5u l=18.5u b=0 $ about 10 kohm, 1.4 mV per 0.01 IB, narrow for a small load capacitance
xrb xb VSS VSS rppd w=0.5u l=18.5u b=0

* first stage, integrates onto nodes held at VSS while CMP is low
xtail tail CMP_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 40 uA, sized against the keeper so the common source moves about 0.2 V at CMP
xkeep tail CMP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a few uA in reset hold the common source near its working level
xia ea xa tail VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.85p ad=0.68p ps=6.02u pd=4.68u $ 2 um2, 2.2 mV for the pair
xib eb xb tail VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.85p ad=0.68p ps=6.02u pd=4.68u
* The grounded-gate cascodes keep the drains' swing off the load nodes, which would otherwise feed the first stage's differential back through its gate-drain capacitance.
xka da VSS ea VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xkb db VSS eb VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xza da CMP_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzb db CMP_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, fires once the first stage's outputs pass an NMOS threshold
* The second stage has no clocked tail. Its inputs stay off until da and db have risen by a threshold, so the first stage has integrated a gain of several by then.
xsa sa da VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um2 against the first-stage gain
xsb sb db VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna oa ob sa VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb ob oa sb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpa oa ob VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb ob oa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second-stage reset while CMP is low
xqa oa CMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb ob CMP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffers, ob falls when Iw is larger
xbn1 FLAG ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 FLAG ob VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 FLAG_B FLAG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 FLAG_B FLAG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the two copy switches
xdn oa_b oa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy, balances the latch load
xdp oa_b oa VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gated copies to the decision latches
xcl cl IWG VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u $ 1x the window diode, 20 to 30 uA charge a latch node in 0.2 ns
xsl IL FLAG_B cl VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small drop at 30 uA
xcr cr IWG VDD VDD sg13_lv_pmos w=8u l=0.25u ng=4 as=1.53p ad=1.36p ps=10.53u pd=9.36u
xsr IR FLAG_B cr VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* flag-gated boost into each latch input
* A small PMOS switched fully on by FLAG_B charges a winning latch node and sets its regeneration current,
* while the node difference between two flagged neighbours stays that of their copies.
xbl IL FLAG_B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 10 to 40 uA over the corners, 1.5% matching
xbr IR FLAG_B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends current_comparator
