* Slice step settling
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/clock_gen.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/window.sp
.include $ROOT/netlist/current_comparator.sp
.include $ROOT/netlist/slice.sp

* supply, bias, reference line and ladder
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference
cwire_nbias nbias 0 40f $ wire load, bias rail across 16 slices
cwire_pref pref 0 40f $ wire load, reference line across 16 slices
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* 250 MHz clock through a kit buffer, sampling edges at 0.5 ns and every 4 ns after
vclk clk_source 0 pulse({vdd} 0 0.475n 50p 50p 1.95n 4n)
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* strobe loads of the fifteen comparators and fifteen latches left out, with the strobe rails
* One comparator draws the charge of about 6 fF on CMP and 9 fF on CMP_B, one latch about 1 fF on DEC and DEC_B.
ctrk trk 0 40f
ctrk_b trk_b 0 40f
cload_cmp cmp 0 130f
cload_cmp_b cmp_b 0 181f
cload_dec dec 0 60f
cload_dec_b dec_b 0 55f

* held differential input in mV, one level a conversion: -60, 20, 100, 20, -70 (two), 10, 90, 10
* Each 2 LSB step is held for three conversions, so the third is the settled reference for the first at the same phase.
* The held value blends two staircases by the level of CLK, so each new level arrives with the falling CLK edge.
* The level before an edge changes while CLK is low and the level after it while CLK is high, where each has no weight.
vbefore before 0 pwl(0 -60m 5.5n -60m 5.55n 20m 17.5n 20m 17.55n 100m 29.5n 100m 29.55n 20m 41.5n 20m 41.55n -70m
+ 49.5n -70m 49.55n 10m 61.5n 10m 61.55n 90m 73.5n 90m 73.55n 10m)
vafter after 0 pwl(0 -60m 3.5n -60m 3.55n 20m 15.5n 20m 15.55n 100m 27.5n 100m 27.55n 20m 39.5n 20m 39.55n -70m
+ 47.5n -70m 47.55n 10m 59.5n 10m 59.55n 90m 71.5n 90m 71.55n 10m)
bheld held 0 v = (v(clk) * v(before) + ({vdd} - v(clk)) * v(after)) / {vdd}
vcm cm 0 0.8
ep hp cm held 0 0.5
en hn cm held 0 -0.5
rhp hp holdp 50
rhn hn holdn 50
cwire_holdp holdp 0 30f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 30f $ wire load, hold rail across 16 slices

* slice 8 (0 to +40 mV) with preamp 9 on its upper window edge
xslice vdd 0 holdp holdn t8 t8 nbias nbias pref outp8 outn8 outp9 outn9 cmp cmp_b outp8 outn8 il ir flag slice
xpreamp9 vdd 0 holdp holdn t9 t7 nbias pbias outp9 outn9 preamp
cwire_outp9 outp9 0 18f $ wire load, preamp output to both windows across the pair
cwire_outn9 outn9 0 18f $ wire load, preamp output to both windows across the pair

* windows of slices 7 and 9 as the other loads of both preamps
xwindow7 vdd 0 vdd 0 outp8 outn8 nbias iwg7 window
xwindow9 vdd 0 outp9 outn9 0 vdd nbias iwg9 window

* latch nodes held near their working level
vil il 0 0.5
vir ir 0 0.5
cwire_il il 0 4f $ wire load, gated current into the latch
cwire_ir ir 0 4f $ wire load, gated current into the latch
cflag flag 0 5f

.save v(vdd) v(clk) v(cmp) v(dec) v(flag) v(held) i(vil) i(vir) v(outp8) v(outn8) v(outp9) v(outn9)
.save @n.xslice.xcmp.xcopy.nsg13_lv_pmos[ids]

.control
tran 2p 84.8n 0 10p
let clock = v(clk)
let strobe = v(cmp)
let latch = v(dec)
let flagged = v(flag)
let level = v(held)
let copy = abs(@n.xslice.xcmp.xcopy.nsg13_lv_pmos[ids])
let left = i(vil)
let right = i(vir)
let own = v(outp8) - v(outn8)
let upper = v(outp9) - v(outn9)

* resample on a uniform grid, so a conversion and its reference line up sample by sample
linearize clock strobe latch flagged level copy left right own upper
let dt = time[1] - time[0]
let half = clock[0] / 2

* steps: conversion index, whether the level lies inside the window
let first = vector(6)
let inside = vector(6)
let first[0] = 1
let inside[0] = 1
let first[1] = 4
let inside[1] = 0
let first[2] = 7
let inside[2] = 1
let first[3] = 12
let inside[3] = 1
let first[4] = 15
let inside[4] = 0
let first[5] = 18
let inside[5] = 1

let wrong_flags = 0
let missing_flags = 0
let worst_copy = 0
let worst_latch = 0
let slowest_latch = 0
let unmeasured = 0
let dec_after_edge = -1

echo "slice_step: step  from_mV  to_mV  preamp8_error_at_DEC_mV  preamp9_error_at_DEC_mV  flag_after_DEC_ps  reference_flag_after_DEC_ps  copy_uA  copy_1pct_ns  copy_error_at_DEC_%  IL_uA  IL_1pct_ns  IL_error_at_DEC_%  IR_error_at_DEC_%"
let k = 0
foreach label centre_up out_up centre_down edge_up leave_up edge_down
  let n = first[k] + 1
  let r = first[k] + 3

  * strobes of the step and of its reference two conversions later
  meas tran t_edge when clock=$&half fall=$&n
  meas tran t_cmp when strobe=$&half rise=$&n
  meas tran t_dec when latch=$&half rise=$&n
  meas tran t_off when strobe=$&half fall=$&n
  meas tran t_edge_ref when clock=$&half fall=$&r
  meas tran t_cmp_ref when strobe=$&half rise=$&r
  meas tran t_dec_ref when latch=$&half rise=$&r
  meas tran t_off_ref when strobe=$&half fall=$&r
  if k = 0
    let dec_after_edge = (t_dec - t_edge) * 1e9
  end
  let t_before = t_edge - 0.3n
  let t_after = t_edge + 0.3n
  meas tran m_from find level at=$&t_before
  meas tran m_to find level at=$&t_after
  let from_mv = m_from * 1e3
  let to_mv = m_to * 1e3

  * flags of both conversions
  let t_fed = t_off - 20p
  let t_fed_ref = t_off_ref - 20p
  meas tran m_flag max flagged from=$&t_cmp to=$&t_fed
  meas tran m_flag_ref max flagged from=$&t_cmp_ref to=$&t_fed_ref
  let flag_step = m_flag gt half
  let flag_ref = m_flag_ref gt half
  if inside[k] = 0 and flag_step + flag_ref > 0
    echo "slice_step: $label flags although the level lies outside the window"
    let wrong_flags = wrong_flags + flag_step + flag_ref
  end
  if inside[k] = 1 and flag_step + flag_ref < 2
    echo "slice_step: $label does not flag in every conversion although the level lies inside the window"
    let missing_flags = missing_flags + 2 - flag_step - flag_ref
  end

  * preamp outputs at DEC against the reference, in mV
  meas tran own_dec find own at=$&t_dec
  meas tran own_ref find own at=$&t_dec_ref
  meas tran upper_dec find upper at=$&t_dec
  meas tran upper_ref find upper at=$&t_dec_ref
  let own_error = (own_dec - own_ref) * 1e3
  let upper_error = (upper_dec - upper_ref) * 1e3

  * flag times after DEC, -1 where no flag
  let flag_time = -1
  let flag_time_ref = -1
  if flag_step = 1
    meas tran m_flag_time when flagged=$&half rise=1 from=$&t_cmp
    let flag_time = (m_flag_time - t_dec) * 1e12
  end
  if flag_ref = 1
    meas tran m_flag_time_ref when flagged=$&half rise=1 from=$&t_cmp_ref
    let flag_time_ref = (m_flag_time_ref - t_dec_ref) * 1e12
  end

  * comparator copy against the reference conversion, sample by sample until CMP falls
  * The flag edges kick IWG, so the reference is taken at the same phase and not as one number.
  let start = floor(t_edge / dt + 0.5)
  let start_ref = floor(t_edge_ref / dt + 0.5)
  let fed = floor((t_fed - t_edge) / dt)
  let trace = copy[start, start + fed]
  let trace_ref = copy[start_ref, start_ref + fed]
  meas tran copy_dec find copy at=$&t_dec
  meas tran copy_ref find copy at=$&t_dec_ref
  let over = (abs(trace - trace_ref) gt 0.01 * copy_ref) * vector(fed + 1)
  let last = vecmax(over)
  let copy_settle = (last + 1) * dt * 1e9 * (over[0] + last gt 0)
  let copy_error = (copy_dec / copy_ref - 1) * 100
  let copy_ua = copy_ref * 1e6
  let copy_reached = 1
  if last ge fed
    echo "slice_step: $label copy not within 1% before CMP falls, copy_settle_{$label}_ns failed"
    let unmeasured = unmeasured + 1
    let copy_reached = 0
    let copy_settle = -1
  end

  * gated latch currents against their final value, the reference just before CMP falls
  let latch_ua = 0
  let latch_settle = -1
  let latch_reached = 0
  let left_error = 0
  let right_error = 0
  if inside[k] = 1
    meas tran left_dec find left at=$&t_dec
    meas tran left_final find left at=$&t_fed_ref
    meas tran right_dec find right at=$&t_dec
    meas tran right_final find right at=$&t_fed_ref
    let latch_ua = left_final * 1e6
    if left_final > 1u
      let trace = left[start, start + fed]
      let over = (abs(trace - left_final) gt 0.01 * left_final) * vector(fed + 1)
      let last = vecmax(over)
      let latch_settle = (last + 1) * dt * 1e9
      let latch_reached = 1
      let left_error = (left_dec / left_final - 1) * 100
      let right_error = (right_dec / right_final - 1) * 100
      if last ge fed
        echo "slice_step: $label latch current not within 1% before CMP falls, latch_settle_{$label}_ns failed"
        let unmeasured = unmeasured + 1
        let latch_reached = 0
        let latch_settle = -1
      end
    else
      echo "slice_step: $label has no latch current in the reference conversion, latch_settle_{$label}_ns failed"
      let unmeasured = unmeasured + 1
    end
  end
  echo "slice_step: $label  $&from_mv  $&to_mv  $&own_error  $&upper_error  $&flag_time  $&flag_time_ref  $&copy_ua  $&copy_settle  $&copy_error  $&latch_ua  $&latch_settle  $&left_error  $&right_error"

  * figures, a settling time only where it was reached, -1 in the table otherwise
  if copy_reached = 1
    echo "copy_settle_{$label}_ns = $&copy_settle"
  end
  echo "copy_error_dec_{$label}_pct = $&copy_error"
  if abs(copy_error) > abs(worst_copy)
    let worst_copy = copy_error
  end
  if latch_ua > 1
    if latch_reached = 1
      echo "latch_settle_{$label}_ns = $&latch_settle"
      if latch_settle > slowest_latch
        let slowest_latch = latch_settle
      end
    end
    echo "latch_error_dec_{$label}_pct = $&left_error"
    if abs(left_error) > abs(worst_latch)
      let worst_latch = left_error
    end
    if abs(right_error) > abs(worst_latch)
      let worst_latch = right_error
    end
  end
  let k = k + 1
end

echo "dec_after_edge_ns = $&dec_after_edge"
echo "wrong_flags = $&wrong_flags"
echo "missing_flags = $&missing_flags"
echo "worst_copy_error_dec_pct = $&worst_copy"
echo "worst_latch_error_dec_pct = $&worst_latch"
if unmeasured = 0
  echo "slowest_latch_settle_ns = $&slowest_latch"
else
  echo "slice_step: $&unmeasured settling times not reached, slowest_latch_settle_ns failed"
end
.endc

.end
