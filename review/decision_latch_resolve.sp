* Decision latch resolution
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/clock_gen.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp
.include $ROOT/netlist/current_comparator.sp
.include $ROOT/netlist/decision_latch.sp

* supply, bias and reference line
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference
cwire_nbias nbias 0 40f $ wire load, bias rail across 16 slices
cwire_pref pref 0 40f $ wire load, reference line across 16 slices

* 250 MHz clock through a kit buffer, sampling edge at 0.5 ns
vclk clk_source 0 pulse({vdd} 0 0.475n 50p 50p 1.95n 4n)
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* strobe loads of the fourteen comparators and fourteen latches left out, with the strobe rails
* One comparator draws the charge of about 6 fF on CMP and 9 fF on CMP_B, one latch about 1 fF on DEC and DEC_B.
ctrk trk 0 40f
ctrk_b trk_b 0 40f
cload_cmp cmp 0 124f
cload_cmp_b cmp_b 0 172f
cload_dec dec 0 58f
cload_dec_b dec_b 0 54f

* preamp output common mode, taken from a balanced preamp
vbalance balance 0 0.8
xpreamp vdd 0 balance balance balance balance nbias pbias outp outn preamp
bcommon common 0 v = (v(outp) + v(outn)) / 2

* window inputs
* The shared split is the output of the preamp at the threshold between the two slices.
* It drives the upper pair of the lower slice and the lower pair of the upper slice, as in the pair.
vshared shared 0 0
vlower lower 0 0.3
vupper upper 0 0.3
eedge_p edge_p common shared 0 0.5
eedge_n edge_n common shared 0 -0.5
elower_p lower_p common lower 0 0.5
elower_n lower_n common lower 0 -0.5
eupper_p upper_p common upper 0 -0.5
eupper_n upper_n common upper 0 0.5

* lower slice A and upper slice B
xwindow_a vdd 0 lower_p lower_n edge_p edge_n nbias iwg_a window
xwindow_b vdd 0 edge_p edge_n upper_p upper_n nbias iwg_b window
xcompare_a vdd 0 iwg_a pref cmp cmp_b flag_a flag_b_a left_a right_a current_comparator
xcompare_b vdd 0 iwg_b pref cmp cmp_b flag_b flag_b_b left_b right_b current_comparator
xlatch vdd 0 dec dec_b right_a left_b won_a won_b decision_latch

* slice and pair wire loads
cwire_iwg_a iwg_a 0 5f $ wire load, diode to comparator and copies
cwire_iwg_b iwg_b 0 5f $ wire load, diode to comparator and copies
cwire_flag_a flag_b_a 0 5f $ wire load, to both switches
cwire_flag_b flag_b_b 0 5f $ wire load, to both switches
cwire_right_a right_a 0 4f $ wire load, gated current into the latch
cwire_left_b left_b 0 4f $ wire load, gated current into the latch

* outer copies into latches held at their working level
vleft_a left_a 0 0.5
vright_b right_b 0 0.5

* row driver input and wire
crow_a won_a 0 10f
crow_b won_b 0 10f

* latch with its node driven from a source, for the static sense trip
vprobe probe 0 0
xprobe vdd 0 vdd 0 probe 0 probe_won probe_lost decision_latch

.save v(vdd) v(clk) v(cmp) v(dec) v(flag_a) v(flag_b) v(won_a) v(won_b) v(right_a) v(left_b) v(probe_won)
.save @n.xwindow_a.xd.nsg13_lv_pmos[ids] @n.xwindow_b.xd.nsg13_lv_pmos[ids]
.save @n.xwindow_a.xcl.nsg13_lv_nmos[ids] @n.xwindow_a.xcu.nsg13_lv_nmos[ids]
.save @n.xwindow_b.xcl.nsg13_lv_nmos[ids] @n.xwindow_b.xcu.nsg13_lv_nmos[ids]

.control
* keep every result in the constant plot, which outlives the transient runs
setplot const

* preamp gain that refers the shared split to the converter input
let gain = 3.5
let count = 10
let input_mv = vector(10) * 0
let input_mv[0] = 2.5
let input_mv[1] = -2.5
let input_mv[2] = 1
let input_mv[3] = -1
let input_mv[4] = 0.25
let input_mv[5] = -0.25
let shared_v = input_mv * gain * 1e-3
let shared_v[7] = 0.3
let shared_v[8] = -0.3
let shared_v[9] = -0.3
let lower_v = vector(10) * 0 + 0.3
let lower_v[9] = -0.3
let upper_v = vector(10) * 0 + 0.3
let flag_time_a = vector(10) * 0
let flag_time_b = vector(10) * 0
let flagged_a = vector(10) * 0
let flagged_b = vector(10) * 0
let iw_a = vector(10) * 0
let iw_b = vector(10) * 0
let rise_a = vector(10) * 0 - 1
let rise_b = vector(10) * 0 - 1
let fall_a = vector(10) * 0 - 1
let fall_b = vector(10) * 0 - 1
let end_a = vector(10) * 0
let end_b = vector(10) * 0
let node_a = vector(10) * 0
let node_b = vector(10) * 0
let higher_min = vector(10) * 0
let half = 0
let trip = -1
let strobe_cmp = -1
let strobe_dec = -1
let ok = 1
let low = -40e-3 * gain
let high = 40e-3 * gain
let balance_difference = 0
let diff_low = 0
let trial = 0
let trials = 14

* sweep the probe node for the static trip of the sense inverter
dc vprobe 0 1 0.002
let half = v(vdd)[0] / 2
meas dc m_trip when v(probe_won)=$&half rise=1
let trip = m_trip
setplot const
destroy all

* run each case as one conversion from reset
* The shared split, the lower slice's outer split and the upper slice's outer split are set per case. The last
* three leave the upper slice flagged alone, the lower slice alone, and neither (input a code below the pair).
let k = 0
while k < count
  let s = shared_v[k]
  let l = lower_v[k]
  let u = upper_v[k]
  alter vshared dc = $&s
  alter vlower dc = $&l
  alter vupper dc = $&u
  tran 2p 4n 0 10p

  * find the strobes
  let t_edge = -1
  let t_cmp = -1
  let t_dec = -1
  let t_off = -1
  meas tran t_edge when v(clk)=$&half fall=1
  meas tran t_cmp when v(cmp)=$&half rise=1
  meas tran t_dec when v(dec)=$&half rise=1
  meas tran t_off when v(cmp)=$&half fall=1
  if t_edge < 0 or t_cmp < t_edge or t_dec < t_cmp or t_off < t_dec
    echo "decision_latch_resolve: strobes not found in case $&k, failed"
    let ok = 0
    break
  end
  if k = 0
    let strobe_cmp = (t_cmp - t_edge) * 1e9
    let strobe_dec = (t_dec - t_edge) * 1e9
  end
  * The latch keeps its currents only until CMP falls and the flags drop, so every level is read just before.
  let t_end = t_off - 20p

  * flags, their times after DEC, and the window currents at DEC in units of the mean tail current
  meas tran m_flag_a max v(flag_a) from=$&t_cmp to=$&t_end
  meas tran m_flag_b max v(flag_b) from=$&t_cmp to=$&t_end
  let flagged_a[k] = m_flag_a gt half
  let flagged_b[k] = m_flag_b gt half
  if m_flag_a > half
    meas tran m_flag_time_a when v(flag_a)=$&half rise=1 from=$&t_cmp
    let flag_time_a[k] = (m_flag_time_a - t_dec) * 1e12
  end
  if m_flag_b > half
    meas tran m_flag_time_b when v(flag_b)=$&half rise=1 from=$&t_cmp
    let flag_time_b[k] = (m_flag_time_b - t_dec) * 1e12
  end
  let tail_a = (abs(@n.xwindow_a.xcl.nsg13_lv_nmos[ids]) + abs(@n.xwindow_a.xcu.nsg13_lv_nmos[ids])) / 2
  let tail_b = (abs(@n.xwindow_b.xcl.nsg13_lv_nmos[ids]) + abs(@n.xwindow_b.xcu.nsg13_lv_nmos[ids])) / 2
  let ratio_a = abs(@n.xwindow_a.xd.nsg13_lv_pmos[ids]) / tail_a
  let ratio_b = abs(@n.xwindow_b.xd.nsg13_lv_pmos[ids]) / tail_b
  meas tran m_iw_a find ratio_a at=$&t_dec
  meas tran m_iw_b find ratio_b at=$&t_dec
  let iw_a[k] = m_iw_a
  let iw_b[k] = m_iw_b

  * output edges after DEC, each looked for only where the level shows it
  meas tran m_top_a max v(won_a) from=$&t_dec to=$&t_end
  meas tran m_top_b max v(won_b) from=$&t_dec to=$&t_end
  let first = t_end
  if m_top_a > half
    meas tran m_rise_a when v(won_a)=$&half rise=1 from=$&t_dec
    let rise_a[k] = (m_rise_a - t_dec) * 1e12
    let first = m_rise_a
    meas tran m_bottom_a min v(won_a) from=$&m_rise_a to=$&t_end
    if m_bottom_a < half
      meas tran m_fall_a when v(won_a)=$&half fall=1 from=$&m_rise_a
      let fall_a[k] = (m_fall_a - t_dec) * 1e12
    end
  end
  if m_top_b > half
    meas tran m_rise_b when v(won_b)=$&half rise=1 from=$&t_dec
    let rise_b[k] = (m_rise_b - t_dec) * 1e12
    if m_rise_b < first
      let first = m_rise_b
    end
    meas tran m_bottom_b min v(won_b) from=$&m_rise_b to=$&t_end
    if m_bottom_b < half
      meas tran m_fall_b when v(won_b)=$&half fall=1 from=$&m_rise_b
      let fall_b[k] = (m_fall_b - t_dec) * 1e12
    end
  end

  * levels just before CMP falls
  meas tran m_end_a find v(won_a) at=$&t_end
  meas tran m_end_b find v(won_b) at=$&t_end
  meas tran m_node_a find v(right_a) at=$&t_end
  meas tran m_node_b find v(left_b) at=$&t_end
  let end_a[k] = m_end_a
  let end_b[k] = m_end_b
  let node_a[k] = m_node_a
  let node_b[k] = m_node_b

  * lowest level of the higher output from 50 ps after the first rise on
  let settled = first + 50p
  if settled < t_end
    let higher = v(won_a) * (v(won_a) ge v(won_b)) + v(won_b) * (v(won_b) gt v(won_a))
    meas tran m_higher min higher from=$&settled to=$&t_end
    let higher_min[k] = m_higher
  end

  setplot const
  destroy all
  let k = k + 1
end

* report every case
echo "decision_latch_resolve: CMP $&strobe_cmp ns and DEC $&strobe_dec ns after the sampling edge"
echo "case  input_mV  shared_mV  Iw_A/IB  Iw_B/IB  flag_A_ps  flag_B_ps  WA_rise_ps  WA_fall_ps  WB_rise_ps  WB_fall_ps  WA_end_V  WB_end_V  IA_end_V  IB_end_V"
echo "(times after DEC, flag times 0 where no flag, edge times -1 where no edge, levels 20 ps before CMP falls)"
let k = 0
while k < count
  let c1 = input_mv[k]
  let c2 = shared_v[k] * 1e3
  let c3 = iw_a[k]
  let c4 = iw_b[k]
  let c5 = flag_time_a[k]
  let c6 = flag_time_b[k]
  let c7 = rise_a[k]
  let c8 = fall_a[k]
  let c9 = rise_b[k]
  let c10 = fall_b[k]
  let c11 = end_a[k]
  let c12 = end_b[k]
  let c13 = node_a[k]
  let c14 = node_b[k]
  echo "$&k  $&c1  $&c2  $&c3  $&c4  $&c5  $&c6  $&c7  $&c8  $&c9  $&c10  $&c11  $&c12  $&c13  $&c14"
  let k = k + 1
end

* name the outcome of each case and its time after DEC
let k = 0
foreach label pos_2p5 neg_2p5 pos_1 neg_1 pos_0p25 neg_0p25 tie upper_alone lower_alone neither
  let high_a = end_a[k] gt half
  let high_b = end_b[k] gt half
  let flags = flagged_a[k] + flagged_b[k]
  if high_a = 1 and high_b = 1
    let t = rise_a[k]
    if rise_b[k] > t
      let t = rise_b[k]
    end
    echo "decision_latch_resolve: case $label, WA and WB both high when CMP falls, the later rose $&t ps after DEC"
    echo "t_{$label}_ps = $&t"
  end
  if high_a = 1 and high_b = 0
    let t = rise_a[k]
    echo "decision_latch_resolve: case $label, WA won $&t ps after DEC"
    echo "t_{$label}_ps = $&t"
  end
  if high_a = 0 and high_b = 1
    let t = rise_b[k]
    echo "decision_latch_resolve: case $label, WB won $&t ps after DEC"
    echo "t_{$label}_ps = $&t"
  end
  if high_a = 0 and high_b = 0
    if flags > 0
      echo "decision_latch_resolve: case $label, a slice flagged but WA and WB are both low, t_{$label}_ps failed"
    else
      echo "decision_latch_resolve: case $label, no flag, WA and WB both low"
    end
  end
  if k < 7 and flags < 2
    echo "decision_latch_resolve: case $label, one slice did not flag, flags failed"
  end
  let k = k + 1
end
let later_flag = flag_time_a[6]
if flag_time_b[6] > later_flag
  let later_flag = flag_time_b[6]
end
echo "tie_flag_after_dec_ps = $&later_flag"

* never neither, over every case with a flag
let worst = 2 * half
let k = 0
while k < 9
  if higher_min[k] < worst
    let worst = higher_min[k]
  end
  let k = k + 1
end
echo "higher_output_min_v = $&worst"
if worst < half
  echo "decision_latch_resolve: WA and WB were low together after a rise, failed"
end

* levels of the tied, decided and unfed nodes against the sense trip
let tie_node = node_a[6]
if node_b[6] < tie_node
  let tie_node = node_b[6]
end
let tie_output = end_a[6]
if end_b[6] < tie_output
  let tie_output = end_b[6]
end
let loser = node_a[0]
if node_b[1] > loser
  let loser = node_b[1]
end
let winner = node_b[0]
if node_a[1] < winner
  let winner = node_a[1]
end
let unfed = node_a[9]
if node_b[9] > unfed
  let unfed = node_b[9]
end
echo "sense_trip_v = $&trip"
echo "tie_node_low_v = $&tie_node"
echo "tie_output_low_v = $&tie_output"
echo "loser_node_v = $&loser"
echo "winner_node_v = $&winner"
echo "unfed_node_v = $&unfed"
echo "cmp_after_edge_ns = $&strobe_cmp"
echo "dec_after_edge_ns = $&strobe_dec"

* input-referred offset of the path by bisection on the shared split
* Each trial is one conversion from reset, and the node difference just before CMP falls gives the side.
* The search starts at +-40 mV, where one slice flags alone, because a slow flag can lose a latch by several mV.
if ok = 0
  let trials = 0
end
while trial < trials
  if trial = 0
    let s = low
  end
  if trial = 1
    let s = high
  end
  if trial > 1
    let s = (low + high) / 2
  end
  alter vshared dc = $&s
  alter vlower dc = 0.3
  alter vupper dc = 0.3
  tran 2p 4n 0 10p
  meas tran t_dec when v(dec)=$&half rise=1
  meas tran t_off when v(cmp)=$&half fall=1
  let t_end = t_off - 20p
  let difference = v(left_b) - v(right_a)
  meas tran m_diff find difference at=$&t_end
  if trial = 0
    let diff_low = m_diff
  end
  if trial = 1 and (diff_low > 0 or m_diff < 0)
    echo "decision_latch_resolve: the same side wins at -40 mV and +40 mV, offset_mv failed"
    let ok = 0
  end
  if trial > 1 and m_diff > 0
    let high = s
  end
  if trial > 1 and m_diff le 0
    let low = s
  end

  * window currents at DEC in the last trial, for the share of the path after IWG
  if trial = trials - 1
    let tail = (abs(@n.xwindow_a.xcl.nsg13_lv_nmos[ids]) + abs(@n.xwindow_a.xcu.nsg13_lv_nmos[ids])) / 2
    let unbalance = (abs(@n.xwindow_b.xd.nsg13_lv_pmos[ids]) - abs(@n.xwindow_a.xd.nsg13_lv_pmos[ids])) / tail
    meas tran m_unbalance find unbalance at=$&t_dec
    let balance_difference = m_unbalance
  end
  setplot const
  destroy all
  if ok = 0
    break
  end
  let trial = trial + 1
end
if ok = 1
  let offset = (low + high) / 2 / gain * 1e3
  let slope = (iw_b[0] - iw_a[0] - iw_b[1] + iw_a[1]) / (input_mv[0] - input_mv[1])
  let after_window = balance_difference / slope
  let percent = balance_difference * 100
  echo "decision_latch_resolve: the upper slice wins above $&offset mV of input"
  echo "decision_latch_resolve: at that input Iw_B - Iw_A is $&percent % of IB, $&after_window mV of input after IWG"
  echo "offset_mv = $&offset"
  echo "balance_iw_difference_pct = $&percent"
  echo "offset_after_window_mv = $&after_window"
end
.endc

.end
