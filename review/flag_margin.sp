* Flag margins of one slice

.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/current_comparator.sp

* threshold spread in IB from flag_spread at slow_cold, for the margins in sigma
.param spread=0.034
vspread spread_level 0 {spread}

* supply, bias, reference line and ladder
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
cwire_nbias nbias 0 40f $ wire load, bias rail across 16 slices
cwire_pref pref 0 40f $ wire load, reference line across 16 slices

* held input, 0.8 V common mode through 50 ohm
* The DC sweep moves vsweep. The transient ramps the input by vramp from one LSB below tap 8 to half an LSB above,
* so a sample whose edge current lies under its threshold still brackets the flip.
vcm cm 0 0.8
vsweep sweep 0 0
vramp dd sweep pwl(0 -0.04 1.9n -0.04 161.9n 0.02)
ep hp cm dd 0 0.5
en hn cm dd 0 -0.5
rhp hp holdp 50
rhn hn holdn 50
cwire_holdp holdp 0 30f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 30f $ wire load, hold rail across 16 slices

* preamps 7 to 10 around slice 8
xp7 vdd 0 holdp holdn t7 t9 nbias pref op7 on7 preamp
xp8 vdd 0 holdp holdn t8 t8 nbias pref op8 on8 preamp
xp9 vdd 0 holdp holdn t9 t7 nbias pref op9 on9 preamp
xp10 vdd 0 holdp holdn t10 t6 nbias pref op10 on10 preamp
cwire_op8 op8 0 8f $ wire load, preamp output to both windows
cwire_on8 on8 0 8f $ wire load, preamp output to both windows
cwire_op9 op9 0 8f $ wire load, preamp output to both windows
cwire_on9 on9 0 8f $ wire load, preamp output to both windows

* slice 8 and its neighbours' windows on the same preamps
xw8 vdd 0 op8 on8 op9 on9 nbias iwg window
xw7 vdd 0 op7 on7 op8 on8 nbias iw7 window
xw9 vdd 0 op9 on9 op10 on10 nbias iw9 window
xcmp vdd 0 iwg pref cmp cmp_b flag flag_b il ir current_comparator
cwire_iwg iwg 0 5f $ wire load, diode to comparator and copies
cwire_flag flag_b 0 5f $ wire load, to both switches
cflag flag 0 5f
vil il 0 0.5
vir ir 0 0.5

* strobes every 4 ns, CMP as the clock generator places it after the sampling edge
.param tcmp={vdd < 1.1 ? 0.84n : (vdd < 1.25 ? 0.68n : 0.55n)}
vcmp cmp 0 pulse(0 {vdd} {tcmp-25p} 50p 50p {2n-50p} 4n)
vcmpb cmp_b 0 pulse({vdd} 0 {tcmp-25p} 50p 50p {2n-50p} 4n)

.control
option method=gear reltol=1e-4
save @n.xw8.xd.nsg13_lv_pmos[ids] @n.xw8.xcl.nsg13_lv_nmos[ids] @n.xw8.xcu.nsg13_lv_nmos[ids] v(flag) v(dd) v(spread_level) v(vdd)
save v(op8) v(on8) v(op9) v(on9)

* map the input to Iw over slice 8 and one LSB either side, the ramp source adding -40 mV at time zero
dc vsweep -0.04 0.16 0.001
let ib = (abs(@n.xw8.xcl.nsg13_lv_nmos[ids]) + abs(@n.xw8.xcu.nsg13_lv_nmos[ids])) / 2
let iwn = abs(@n.xw8.xd.nsg13_lv_pmos[ids]) / ib
let ib_tap8 = ib[80]
let edge_low = iwn[80]
let edge_high = iwn[120]
let edge = edge_low
if edge_high lt edge
  let edge = edge_high
end
let below = iwn[0,40]
let above = iwn[160,200]
let far = vecmax(below)
if vecmax(above) gt far
  let far = vecmax(above)
end
let inside = vecmin(iwn[85,115])
let split_one = v(on9)[80] - v(op9)[80]
let split_two = v(on9)[40] - v(op9)[40]
let lower_one = v(op8)[40] - v(on8)[40]
echo "flag_margin: IB = $&ib_tap8 A at tap 8"
echo "flag_margin: preamp outputs one LSB from threshold $&split_one V and $&lower_one V, two LSB $&split_two V"
echo "flag_margin: Iw at tap 8 $&edge_low IB, at tap 9 $&edge_high IB, lowest inside $&inside IB, highest one LSB outside $&far IB"
set edge_value = "$&edge"
set far_value = "$&far"
let spread_value = v(spread_level)[0]
set spread_value = "$&spread_value"

* forty strobes on the ramp
tran 10p 163n 0 20p
let ibt = (abs(@n.xw8.xcl.nsg13_lv_nmos[ids]) + abs(@n.xw8.xcu.nsg13_lv_nmos[ids])) / 2
let iwt = abs(@n.xw8.xd.nsg13_lv_pmos[ids]) / ibt
let vsup = v(vdd)[0]
let half = vsup / 2
let tcmp = @vcmp[pulse][2] + 25p
let count = 40
let iws = vector(40)
let flags = vector(40)
let k = 0
while k < count
  let tc = 4n * (k + 1) + tcmp
  let tb = tc - 30p
  let tf = tc + 1.2n
  meas tran m_iw find iwt at=$&tb
  meas tran m_flag find v(flag) at=$&tf
  let iws[k] = m_iw
  let flags[k] = m_flag gt half
  let k = k + 1
end

* threshold from the share of flagged strobes, which holds where the flag toggles
let flagged = 0
let flips = 0
let k = 1
while k < count
  let flagged = flagged + flags[k]
  if flags[k] ne flags[k - 1]
    let flips = flips + 1
  end
  let k = k + 1
end
let bottom = iws[1]
let top = iws[count - 1]
let threshold = top - (top - bottom) * (flagged - 0.5) / (count - 2)
if flagged = 0
  echo "flag_margin: no strobe flags on the ramp, failed"
  let threshold = top
end
if flagged = count - 1
  echo "flag_margin: every strobe flags one LSB below tap 8, failed"
  let threshold = bottom
end
if flags[1] = 1 or flags[count - 1] = 0
  echo "flag_margin: the ramp ends do not bracket the threshold, failed"
end

let edge = $edge_value
let far = $far_value
let spread = $spread_value
let edge_margin = edge - threshold
let far_margin = threshold - far
let edge_sigma = edge_margin / spread
let far_sigma = far_margin / spread
let centre = (edge + far) / 2
echo "flag_margin: midway between edge and far is $&centre IB"
echo "iw_edge_ib = $&edge"
echo "iw_far_ib = $&far"
echo "threshold_ib = $&threshold"
echo "threshold_flips = $&flips"
echo "edge_margin_ib = $&edge_margin"
echo "far_margin_ib = $&far_margin"
echo "edge_margin_sigma = $&edge_sigma"
echo "far_margin_sigma = $&far_sigma"
.endc

.end
