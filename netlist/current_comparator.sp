* Current comparator

.subckt current_comparator VDD VSS IWG PBIAS CMP CMP_B FLAG FLAG_B

* window copy and reference
xcopy ca IWG VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1x copy, same as the window diode
xref cb PBIAS VDD VDD sg13_lv_pmos w=22.5u l=1u ng=5 as=4.59p ad=4.59p ps=29.04u pd=29.04u $ 18.75 uA, 3.75 bias units, its VDS error tracks the copy

* cascodes with grounded gates
* The latch kicks both load nodes by about 0.3 V at each edge of CMP. Without a cascode the kick reaches IWG through the copy's gate-drain capacitance and is still unsettled at the next strobe. The cascode also holds the copy near the diode's own VDS, and both load nodes see the same cascode drain, so the kick is common mode.
xcasa xa VSS ca VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide for a small VSG, so the copy keeps about 0.6 V
xcasb xb VSS cb VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* matched loads
xra xa VSS VSS rppd w=1u l=30u b=0 $ about 8 kohm, 0.15 V at Iref keeps the latch inputs well on
xrb xb VSS VSS rppd w=1u l=30u b=0

* input stage, integrates onto VSS-reset nodes
xtail tail CMP_B VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=5.1p ad=5.1p ps=31.7u pd=31.7u $ fast enable, little drop
xia da xa tail VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u $ 2 um2 for offset against the input cap
xib db xb tail VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u
xza da CMP_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xzb db CMP_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regenerative stage, precharged high
* A double-tail latch is used because a single PMOS-input stage at 1.08 V needs over 0.5 ns to regenerate.
xpa oa ob VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ full-supply cross pair
xpb ob oa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xna oa ob low VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb ob oa low VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlow low CMP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ second tail
* The first-stage nodes hold the outputs high in reset and release the faster side first.
xja oa da VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharge and injection
xjb ob db VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffers, ob falls when Iw is larger
xbn1 FLAG ob VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 FLAG ob VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 FLAG_B FLAG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp2 FLAG_B FLAG VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the two copy switches
xdn oa_b oa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy, balances the latch load
xdp oa_b oa VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends current_comparator
