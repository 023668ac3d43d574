* Current comparator step

.include $ROOT/netlist/window.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/current_comparator.sp

vdd vdd 0 {vdd}

* bias stand-in, four units on the NMOS line as in the bias block, and the reference line
ibn vdd nbias 20u
xbn1 nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn2 nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn3 nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbn4 nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreference vdd 0 nbias pref reference

* strobes, sampling edges every 4 ns from 1 ns
.param tcmp={vdd < 1.1 ? 0.9n : (vdd < 1.25 ? 0.68n : 0.55n)}
vcmp cmp 0 pulse(0 {vdd} {1n+tcmp-25p} 50p 50p {2n-50p} 4n)
vcmpb cmp_b 0 pulse({vdd} 0 {1n+tcmp-25p} 50p 50p {2n-50p} 4n)

* preamp outputs, the lower pair held inside and the upper pair split per sampling edge
* The split values are placeholders. The control section maps the split to Iw first and rewrites them.
.param common={vdd-0.25}
.param s0=0 s1=0 s2=-0.3 s3=0.3 s4=-0.3 s5=0 s6=0 s7=0.3 s8=0 s9=0 s10=-0.3 s11=0 r0=0 r1=0
vlp lp 0 {common+0.2}
vln ln 0 {common-0.2}
vsplit sweep 0 0
bsplit split 0 v = v(sweep) + pwl(time, 0, 0, 1n, 0, 1.05n, {s0}, 5n, {s0}, 5.05n, {s1}, 9n, {s1}, 9.05n, {s2},
+ 13n, {s2}, 13.05n, {s3}, 17n, {s3}, 17.05n, {s4}, 21n, {s4}, 21.05n, {s5}, 25n, {s5}, 25.05n, {s6},
+ 29n, {s6}, 29.05n, {s7}, 33n, {s7}, 33.05n, {s8}, 37n, {s8}, 37.05n, {s9}, 41n, {s9}, 41.05n, {s10},
+ 45n, {s10}, 45.05n, {s11}, 49n, {s11}, 49.05n, {r0}, 241n, {r1}, 1u, {r1})
bun un 0 v = {common} + v(split) / 2
bup up 0 v = {common} - v(split) / 2

xwin vdd 0 lp ln up un nbias iwg window
xcmp vdd 0 iwg pref cmp cmp_b flag flag_b il ir current_comparator

* slice loads and latch inputs
cwire_iwg iwg 0 5f $ wire load, diode to comparator and copies
cwire_flag flag_b 0 5f $ wire load, to both switches
cflag flag 0 5f
vil il 0 0.5
vir ir 0 0.5
cwire_il il 0 4f $ wire load, gated current into the latch
cwire_ir ir 0 4f $ wire load, gated current into the latch

* imbalance probe on the first stage's integrating nodes, none by default
.param extra_a=1e-21 extra_b=1e-21
cextra_a xcmp.da 0 {extra_a}
cextra_b xcmp.db 0 {extra_b}

.save v(vdd) v(flag) v(flag_b) v(iwg) v(xcmp.xa) v(xcmp.xb) v(xcmp.oa) v(xcmp.ob) v(xcmp.da) v(xcmp.db)
.save @n.xcmp.xref.nsg13_lv_pmos[ids] @n.xwin.xd.nsg13_lv_pmos[ids] @n.xwin.xcl.nsg13_lv_nmos[ids] @n.xwin.xcu.nsg13_lv_nmos[ids] @n.xcmp.xcopy.nsg13_lv_pmos[ids]
.save i(vdd) i(vil) i(vir)

.control
option method=gear reltol=1e-4

* map the split to Iw
dc vsplit -0.3 0.3 0.002
let ib = (abs(@n.xwin.xcl.nsg13_lv_nmos[ids]) + abs(@n.xwin.xcu.nsg13_lv_nmos[ids])) / 2
let iwn = abs(@n.xwin.xd.nsg13_lv_pmos[ids]) / ib
let ib0 = ib[150]
let far = iwn[0]
let full = iwn[300]
echo "current_comparator_step: IB = $&ib0 A, Iw = $&far IB with the upper pair off and $&full IB with it on"
let vlow = -1
let vhigh = -1
let vt115 = -1
let vt120 = -1
let vt125 = -1
let vt130 = -1
let vt135 = -1
let vt150 = -1
meas dc vlow when iwn=1.05
meas dc vhigh when iwn=1.45
meas dc vt115 when iwn=1.15
meas dc vt120 when iwn=1.2
meas dc vt125 when iwn=1.25
meas dc vt130 when iwn=1.3
meas dc vt135 when iwn=1.35
meas dc vt150 when iwn=1.5
if vlow = -1 or vhigh = -1 or vt115 = -1 or vt150 = -1
  echo "current_comparator_step: the split does not reach the targets, failed"
  quit
end
let icopy = abs(@n.xcmp.xcopy.nsg13_lv_pmos[ids]) / abs(@n.xwin.xd.nsg13_lv_pmos[ids])
meas dc copy_ratio find icopy at=$&vt125
let iref = abs(@n.xcmp.xref.nsg13_lv_pmos[ids]) / ib
meas dc iref_ib find iref at=$&vt125
let static_threshold = iref_ib / copy_ratio
echo "current_comparator_step: copy ratio $&copy_ratio, Iref $&iref_ib IB, static threshold $&static_threshold IB"
alterparam s0 = $&vt125
alterparam s1 = $&vt150
alterparam s5 = $&vt115
alterparam s6 = $&vt135
alterparam s8 = $&vt120
alterparam s9 = $&vt130
alterparam s11 = $&vt150
alterparam r0 = $&vlow
alterparam r1 = $&vhigh
reset

* twelve step strobes, then 48 strobes on a slow ramp across Iref
tran 10p 242n 0 10p
let vsup = v(vdd)[0]
let half = vsup / 2
let tenth = vsup / 10
let ibt = (abs(@n.xwin.xcl.nsg13_lv_nmos[ids]) + abs(@n.xwin.xcu.nsg13_lv_nmos[ids])) / 2
let iwt = abs(@n.xwin.xd.nsg13_lv_pmos[ids]) / ibt
let split = abs(v(xcmp.oa) - v(xcmp.ob))
let dload = v(xcmp.xa) - v(xcmp.xb)
let dfirst = v(xcmp.db) - v(xcmp.da)
let outlow = v(xcmp.oa) * (v(xcmp.oa) lt v(xcmp.ob)) + v(xcmp.ob) * (v(xcmp.ob) le v(xcmp.oa))
let tcmp = @vcmp[pulse][2] + 25p - 1n
echo "current_comparator_step: CMP at $&tcmp s after each sampling edge"

* read every strobe
let count = 60
let iws = vector(60)
let flags = vector(60)
let kept = vector(60)
let decide = vector(60)
let stat = vector(60)
let fire = vector(60)
let first = vector(60)
let resetlow = vector(60)
let flagleft = vector(60)
let k = 0
echo "strobe  Iw/IB  flag  decision_ps  load_static_mV  load_at_fire_mV  ratio  first_stage_at_fire_mV  outputs_before_next_CMP_V  flag_before_next_CMP_V"
while k < count
  let tc = 1n + 4n * k + tcmp
  let tb = tc - 30p
  let tf = tc + 1.8n
  let tn = tc + 4n - 30p
  meas tran m_iw find iwt at=$&tb
  meas tran m_flag find v(flag) at=$&tf
  meas tran m_kept find v(flag) at=$&tn
  meas tran m_stat find dload at=$&tb
  let m_dec = 0
  meas tran m_dec when split=$&half rise=1 from=$&tc
  let m_fire = 0
  meas tran m_fire when split=$&tenth rise=1 from=$&tc
  if m_fire = 0
    let m_fire = tc + 1n
  end
  meas tran m_load find dload at=$&m_fire
  meas tran m_first find dfirst at=$&m_fire
  meas tran m_low find outlow at=$&tn
  let iws[k] = m_iw
  let flags[k] = m_flag gt half
  let kept[k] = m_kept
  let decide[k] = (m_dec gt tc) * (m_dec - tc) * 1e12 + (m_dec le tc) * 9999
  let stat[k] = m_stat * 1000
  let fire[k] = m_load * 1000
  let first[k] = m_first * 1000
  let resetlow[k] = m_low
  let flagleft[k] = m_kept
  let a = iws[k]
  let b = flags[k]
  let c = decide[k]
  let d = stat[k]
  let e = fire[k]
  let f = fire[k] / stat[k]
  let g = first[k]
  let h = resetlow[k]
  let j = flagleft[k]
  echo "$&k $&a $&b $&c $&d $&e $&f $&g $&h $&j"
  let k = k + 1
end

* wrong flags far from Iref, over every strobe
let wrong = 0
let k = 0
while k < count
  if iws[k] le 1.05 and flags[k] = 1
    let wrong = wrong + 1
  end
  if iws[k] ge 1.45 and flags[k] = 0
    let wrong = wrong + 1
  end
  let k = k + 1
end

* decision time of 0.1 IB either side of Iref
let t01 = decide[5]
if decide[6] gt t01
  let t01 = decide[6]
end

* load difference at the firing of the second stage against its static value, strobes 0.1 IB or more from Iref
let worst_ratio = 1
let k = 1
while k < 12
  if abs(iws[k] - 1.25) ge 0.09
    let r = fire[k] / stat[k]
    if abs(r - 1) gt abs(worst_ratio - 1)
      let worst_ratio = r
    end
  end
  let k = k + 1
end

* outputs back at the rail before the next CMP
let reset_worst = vecmin(resetlow) / vsup
let flag_worst = vecmax(flagleft) / vsup

* first-stage differential at the firing, for 0.1 IB
let first01 = abs(first[5])
if abs(first[6]) lt first01
  let first01 = abs(first[6])
end

* threshold on the slow ramp from the share of flagged strobes, which holds even where the flag toggles near Iref
* The first two ramp strobes are left out, because IWG is still settling from the step before the ramp.
let flips = 0
let flagged = 0
let k = 14
while k < count
  if flags[k] ne flags[k - 1]
    let flips = flips + 1
  end
  let flagged = flagged + flags[k]
  let k = k + 1
end
let bottom = iws[14]
let top = iws[count - 1]
let thr = top - (top - bottom) * (flagged - 0.5) / (count - 15)
if flagged = 0
  echo "current_comparator_step: no flag on the ramp, threshold above 1.45 IB"
  let thr = top
end
if flagged = count - 14
  echo "current_comparator_step: every ramp strobe flags, threshold below 1.05 IB"
  let thr = bottom
end
let offset = thr - 1.25

* IWG settling on the full steps (1.0 to 2.0 IB at 13 ns, back at 17 ns)
let icopy = abs(@n.xcmp.xcopy.nsg13_lv_pmos[ids])
meas tran c_low find icopy at=12.9n
meas tran c_high find icopy at=16.9n
meas tran c_back find icopy at=20.9n
let up63 = c_low + 0.632 * (c_high - c_low)
let down63 = c_high - 0.632 * (c_high - c_back)
meas tran t_up when icopy=$&up63 rise=1 from=13n
meas tran t_down when icopy=$&down63 fall=1 from=17n
let tau_up = (t_up - 13.025n) * 1e9
let tau_down = (t_down - 17.025n) * 1e9

* supply power of window and comparator over a conversion without a flag, less the 40 uA of the bias stand-in
meas tran i_idle avg i(vdd) from=17n to=21n
let p_idle = (-i_idle - 40u) * vsup * 1e6

echo "wrong_flags = $&wrong"
echo "decision_01_ps = $&t01"
echo "load_ratio_worst = $&worst_ratio"
echo "first_stage_01_mV = $&first01"
echo "reset_level_min = $&reset_worst"
echo "flag_left_max = $&flag_worst"
echo "ramp_flips = $&flips"
echo "threshold_ib = $&thr"
echo "offset_ib = $&offset"
echo "iwg_tau_rise_ns = $&tau_up"
echo "iwg_tau_fall_ns = $&tau_down"
echo "power_unflagged_uw = $&p_idle"
.endc

.end
