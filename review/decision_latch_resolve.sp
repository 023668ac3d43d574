* Decision latch resolution
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/decision_latch.sp

* gated 4 x Iw copy of one slice
.subckt gated_copy VDD OUT FLAG_B iw=90u
ibias gate 0 {iw/4}
xdiode gate gate VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ window diode stand-in
xcopy copy gate VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u $ four times the diode
xswitch OUT FLAG_B copy VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ flag switch
cwire OUT 0 8f $ wire load, copy to latch
.ends gated_copy

vdd vdd 0 {vdd}

* flags at 0.85 ns, DEC from 1.05 ns to 2.9 ns
vflag flag_in 0 pulse(0 {vdd} 0.80n 50p 50p 2.0n 8n)
xflag flag_b flag_in vdd 0 sg13g2_inv_8
vdec dec_in 0 pulse(0 {vdd} 0.98n 50p 50p 1.85n 8n)
xdecb dec_b dec_in vdd 0 sg13g2_inv_4
xdec dec dec_b vdd 0 sg13g2_inv_4
cwire_dec dec 0 20f $ wire load, clock line
cwire_decb dec_b 0 20f $ wire load, clock line

* cases: B minus A of +10, -10, +2, -2, 0 uA, then A alone, then neither
xa1 vdd ia1 flag_b gated_copy iw=90u
xb1 vdd ib1 flag_b gated_copy iw=100u
xa2 vdd ia2 flag_b gated_copy iw=90u
xb2 vdd ib2 flag_b gated_copy iw=80u
xa3 vdd ia3 flag_b gated_copy iw=90u
xb3 vdd ib3 flag_b gated_copy iw=92u
xa4 vdd ia4 flag_b gated_copy iw=90u
xb4 vdd ib4 flag_b gated_copy iw=88u
xa5 vdd ia5 flag_b gated_copy iw=90u
xb5 vdd ib5 flag_b gated_copy iw=90u
xa6 vdd ia6 flag_b gated_copy iw=90u
xb6 vdd ib6 vdd gated_copy iw=90u
xa7 vdd ia7 vdd gated_copy iw=90u
xb7 vdd ib7 vdd gated_copy iw=90u

xl1 vdd 0 dec dec_b ia1 ib1 wa1 wb1 decision_latch
xl2 vdd 0 dec dec_b ia2 ib2 wa2 wb2 decision_latch
xl3 vdd 0 dec dec_b ia3 ib3 wa3 wb3 decision_latch
xl4 vdd 0 dec dec_b ia4 ib4 wa4 wb4 decision_latch
xl5 vdd 0 dec dec_b ia5 ib5 wa5 wb5 decision_latch
xl6 vdd 0 dec dec_b ia6 ib6 wa6 wb6 decision_latch
xl7 vdd 0 dec dec_b ia7 ib7 wa7 wb7 decision_latch

* row driver input and wire on every output
cwa1 wa1 0 10f
cwb1 wb1 0 10f
cwa2 wa2 0 10f
cwb2 wb2 0 10f
cwa3 wa3 0 10f
cwb3 wb3 0 10f
cwa4 wa4 0 10f
cwb4 wb4 0 10f
cwa5 wa5 0 10f
cwb5 wb5 0 10f
cwa6 wa6 0 10f
cwb6 wb6 0 10f
cwa7 wa7 0 10f
cwb7 wb7 0 10f

.save v(vdd) v(dec) v(wa1) v(wb1) v(wa2) v(wb2) v(wa3) v(wb3) v(wa4) v(wb4) v(wa5) v(wb5) v(wa6) v(wb6) v(wa7) v(wb7)
.save v(ia1) v(ib1) v(ia2) v(ib2) v(ia3) v(ib3) v(ia4) v(ib4) v(ia5) v(ib5) v(ia6) v(ib6)
.tran 2p 3.6n 0 10p

.control
run
let half = v(vdd)[0] / 2
meas tran tdec when v(dec)=$&half rise=1
echo "decision_latch: DEC rises at $&tdec s"

* resolution times, with a sentinel edge at 3.5 ns for an output that never rises
foreach k 1 2 3 4 5 6 7
  let sa = v(wa{$k}) + 2 * half * (time gt 3.5e-9)
  let sb = v(wb{$k}) + 2 * half * (time gt 3.5e-9)
  meas tran ra{$k} when sa=$&half rise=1
  meas tran rb{$k} when sb=$&half rise=1
  meas tran fa{$k} find v(wa{$k}) at=2.8e-9
  meas tran fb{$k} find v(wb{$k}) at=2.8e-9
  meas tran va{$k} find v(wa{$k}) at=1.6e-9
  meas tran vb{$k} find v(wb{$k}) at=1.6e-9
  let sl = v(wa{$k}) + 2 * half * (time gt 3.5e-9) * (time lt 3.52e-9)
  let sm = v(wb{$k}) + 2 * half * (time gt 3.5e-9) * (time lt 3.52e-9)
  meas tran da{$k} when sl=$&half fall=1
  meas tran db{$k} when sm=$&half fall=1
  meas tran za{$k} find v(wa{$k}) at=3.55e-9
  meas tran zb{$k} find v(wb{$k}) at=3.55e-9
end

foreach k 1 2 3 4 5 6 7
  let ta = (ra{$k} lt 3.4e-9) * ((ra{$k} - tdec) * 1e12 + 1) - 1
  let tb = (rb{$k} lt 3.4e-9) * ((rb{$k} - tdec) * 1e12 + 1) - 1
  let xa = (ra{$k} lt 3.4e-9) * (da{$k} lt 2.9e-9) * ((da{$k} - tdec) * 1e12 + 1) - 1
  let xb = (rb{$k} lt 3.4e-9) * (db{$k} lt 2.9e-9) * ((db{$k} - tdec) * 1e12 + 1) - 1
  let la = fa{$k} gt half
  let lb = fb{$k} gt half
  let ea = va{$k} gt half
  let eb = vb{$k} gt half
  let ga = za{$k} gt half
  let gb = zb{$k} gt half
  echo "case $k: WA rises $&ta ps, WB rises $&tb ps, WA falls $&xa ps, WB falls $&xb ps after DEC (-1 = never); WA WB at 1.6 ns = $&ea $&eb, at 2.8 ns = $&la $&lb, after reset = $&ga $&gb"
end

* figures
let t_p10 = (rb1 - tdec) * 1e12
let t_m10 = (ra2 - tdec) * 1e12
let t_p2 = (rb3 - tdec) * 1e12
let t_m2 = (ra4 - tdec) * 1e12
let t_eq = (ra5 - tdec) * 1e12
let t_alone = (ra6 - tdec) * 1e12

* regeneration time constant, the fastest e-folding time of the node difference
let split3 = v(ib3) - v(ia3)
let split4 = v(ia4) - v(ib4)
let inside3 = (split3 gt 0.01) * (split3 lt 0.3)
let inside4 = (split4 gt 0.01) * (split4 lt 0.3)
let fold3 = inside3 * split3 / (abs(deriv(split3)) + 1) + (1 - inside3)
let fold4 = inside4 * split4 / (abs(deriv(split4)) + 1) + (1 - inside4)
let tau = (vecmin(fold3) + vecmin(fold4)) / 2 * 1e12
echo "resolve_p10_ps = $&t_p10"
echo "resolve_m10_ps = $&t_m10"
echo "resolve_p2_ps = $&t_p2"
echo "resolve_m2_ps = $&t_m2"
echo "undecided_rise_ps = $&t_eq"
echo "alone_ps = $&t_alone"
echo "tau_ps = $&tau"
meas tran undecided_a find v(ia5) at=1.6e-9
meas tran undecided_b find v(ib5) at=1.6e-9
meas tran loser_node find v(ib2) at=2.8e-9
meas tran winner_node find v(ia2) at=2.8e-9
meas tran alone_node find v(ia6) at=2.8e-9
meas tran empty_node find v(ib6) at=2.8e-9
echo "levels: undecided pair at 1.6 ns $&undecided_a $&undecided_b V; at 2.8 ns loser $&loser_node V, winner $&winner_node V, lone winner $&alone_node V, unfed $&empty_node V"
.endc
.end
