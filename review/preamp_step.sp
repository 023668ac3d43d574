* Preamp step response, gain and offset

.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp

* supply, bias and references
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* held input, 1 LSB step across threshold 8
vcm cm 0 0.8
vin dd 0 dc 0 pwl(0 -0.02 1n -0.02 1.05n 0.02)
ep hp cm dd 0 0.5
en hn cm dd 0 -0.5
rhp hp holdp 50
rhn hn holdn 50
cwire_holdp holdp 0 30f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 30f $ wire load, hold rail across 16 slices

* preamp 8 with its neighbours on the same hold rail
xp7 vdd 0 holdp holdn t7 t9 nbias pbias op7 on7 preamp
xp8 vdd 0 holdp holdn t8 t8 nbias pbias op8 on8 preamp
xp9 vdd 0 holdp holdn t9 t7 nbias pbias op9 on9 preamp

* both window pairs on preamp 8, wire of an upper slice in its pair
xw7 vdd 0 op7 on7 op8 on8 nbias iw7 window
xw8 vdd 0 op8 on8 op9 on9 nbias iw8 window
cwire_op8 op8 0 18f $ wire load, to slices 7 and 8 across the pair
cwire_on8 on8 0 18f $ wire load, to slices 7 and 8 across the pair

.save v(op8) v(on8) v(holdp) v(holdn)
.control
* find the balancing input with a fine DC sweep
dc vin -0.03 0.03 0.0001
let out = v(op8) - v(on8)
let offset = 99
meas dc offset when out=0 cross=1
if offset > 1
  echo "error: preamp 8 output did not cross zero within 30 mV"
else
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"
end

* small-signal gain about the balancing input
let slope = deriv(out)
let gain = 0
meas dc gain find slope at=$&offset
echo "gain = $&gain"
set gain_keep = "$&gain"

* share of the PMOS sources in the offset, from an operating point at balance
alter vin dc = $&offset
op
let dsrc = @n.xp8.xs1.nsg13_lv_pmos[ids] - @n.xp8.xs2.nsg13_lv_pmos[ids]
let gmin = (@n.xp8.xm1.nsg13_lv_nmos[gm] + @n.xp8.xm2.nsg13_lv_nmos[gm] + @n.xp8.xm3.nsg13_lv_nmos[gm] + @n.xp8.xm4.nsg13_lv_nmos[gm]) / 4
let source_offset_mv = dsrc / gmin * 1e3
let gm_ms = gmin * 1e3
let tail_ua = (@n.xp8.xt1.nsg13_lv_nmos[ids] + @n.xp8.xt2.nsg13_lv_nmos[ids]) * 1e6
let source_ua = abs(@n.xp8.xs1.nsg13_lv_pmos[ids]) * 1e6
let supply_ua = (@n.xp8.xt1.nsg13_lv_nmos[ids] + @n.xp8.xt2.nsg13_lv_nmos[ids] + @n.xp8.xtd.nsg13_lv_nmos[ids]) * 1e6
let source_gmid = @n.xp8.xs1.nsg13_lv_pmos[gm] / abs(@n.xp8.xs1.nsg13_lv_pmos[ids])
let input_gmid = @n.xp8.xm1.nsg13_lv_nmos[gm] / @n.xp8.xm1.nsg13_lv_nmos[ids]
let out_cm = (v(op8) + v(on8)) / 2
set gm_keep = "$&gmin"
echo "source_offset_mv = $&source_offset_mv"
echo "gm_ms = $&gm_ms"
echo "input_gmid = $&input_gmid"
echo "source_gmid = $&source_gmid"
echo "tail_ua = $&tail_ua"
echo "source_ua = $&source_ua"
echo "preamp_current_ua = $&supply_ua"
echo "output_cm_v = $&out_cm"

* window tail current on the real bias, the IB of the comparator thresholds
let window_ib_ua = (@n.xw8.xcl.nsg13_lv_nmos[ids] + @n.xw8.xcu.nsg13_lv_nmos[ids]) / 2 * 1e6
let bias_unit_ua = @n.xbias.xnout1.nsg13_lv_nmos[ids] * 1e6
echo "window_ib_ua = $&window_ib_ua"
echo "bias_unit_ua = $&bias_unit_ua"

* 1 LSB step, 63% point from the middle of the input edge
tran 5p 6n 0 20p
let out = v(op8) - v(on8)
meas tran start find out at=0.99n
meas tran final find out at=5.9n
let level = start + 0.632*(final - start)
let cross = 0
meas tran cross when out=$&level cross=1
if cross < 1.025n
  echo "error: step output did not reach 63%"
else
  let tau_ns = (cross - 1.025n)*1e9
  let load_ff = tau_ns * 1e-9 * $gm_keep / $gain_keep * 1e15
  echo "tau_ns = $&tau_ns"
  echo "output_load_ff = $&load_ff"
end
let l99 = start + 0.99*(final - start)
let t99 = 0
meas tran t99 when out=$&l99 cross=1
if t99 > 1.025n
  let settle_ns = (t99 - 1.025n)*1e9
  echo "settle_1pct_ns = $&settle_ns"
end
.endc

.end
