* Clock phase timing
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/clock_gen.sp
.include $ROOT/netlist/track_hold.sp
.include $ROOT/netlist/rom.sp
.include $ROOT/netlist/output_register.sp

* strobe loads of sixteen comparators and fifteen latches with their strobe rails, as in review/slice_step.sp
* One comparator draws the charge of about 6 fF on CMP and 9 fF on CMP_B, one latch about 1 fF on DEC and DEC_B.
* Edit this line to change them, because it overrides a --param.
.param ccmp=136f ccmpb=190f cdec=60f cdecb=55f cdclk=1p

* supplies, one for each block whose power is reported
vclkgen vddc 0 {vdd}
vtrack vddt 0 {vdd}
vrom vddr 0 {vdd}
vreg vddg 0 {vdd}
vsup vdd 0 {vdd}

* 250 MHz clock from 50 ohm through a kit buffer, as in the converter benches
vclk src 0 pulse({vdd} 0 1.975n 50p 50p 1.95n 4n)
rclk src clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclk vddc 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* real track-and-hold on TRK and TRK_B with its hold loads
vinp vinp 0 0.8
vinn vinn 0 0.8
xth vddt 0 vinp vinn trk trk_b holdp holdn track_hold
clp holdp 0 0.6p
cln holdn 0 0.6p

* real ROM on PRE_B with every row idle, real register on OCK
xrom vddr 0 pre_b vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd g3 g2 g1 g0 valid rom
xreg vddg 0 ock vdd g3 g2 g1 g0 valid d3 d2 d1 d0 output_register

* strobe and pad loads
ccmp cmp 0 {ccmp}
ccmpb cmp_b 0 {ccmpb}
cdec dec 0 {cdec}
cdecb dec_b 0 {cdecb}
cdclk dclk 0 {cdclk}

.ic v(holdp)=0.8 v(holdn)=0.8
.save v(clk) i(vclkgen) i(vtrack) v(trk) v(trk_b) v(cmp) v(cmp_b) v(dec) v(dec_b) v(pre_b) v(ock) v(dclk)

.control
tran 5p 20n 0 10p uic

* find the sampling edge at the pin
meas tran vnow find v(clk) at=1n
let half = vnow / 2
echo run: sampling edge is the third falling edge of CLK at the pin
meas tran ts when v(clk)=$&half fall=3
let tstop = ts + 4n
let failures = 0

* time every edge in the period after it
foreach node trk trk_b cmp cmp_b dec dec_b pre_b ock dclk
  meas tran t_rise when v($node)=$&half rise=1 td=$&ts
  if t_rise < 0
    let failures = failures + 1
  end
  let rise_ns = (t_rise - ts) * 1e9
  let t_rise = -1
  meas tran t_fall when v($node)=$&half fall=1 td=$&ts
  if t_fall < 0
    let failures = failures + 1
  end
  let fall_ns = (t_fall - ts) * 1e9
  let t_fall = -1
  echo "{$node}_rise_ns = $&rise_ns"
  echo "{$node}_fall_ns = $&fall_ns"
  let {$node}_rise = rise_ns
  let {$node}_fall = fall_ns
end

* intervals that the plan constrains
let strobe_ns = cmp_rise
let strobe_ns = cmp_b_fall * (cmp_b_fall gt strobe_ns) + strobe_ns * (cmp_b_fall le strobe_ns)
let decide_ns = dec_rise
let decide_ns = dec_b_fall * (dec_b_fall gt decide_ns) + decide_ns * (dec_b_fall le decide_ns)
let strobe_skew_ps = (cmp_b_fall - cmp_rise) * 1e3
let evaluate_after_dec_ns = pre_b_rise - decide_ns
let reset_ns = dec_fall
let reset_ns = dec_b_rise * (dec_b_rise lt reset_ns) + reset_ns * (dec_b_rise ge reset_ns)
let reset_ns = pre_b_fall * (pre_b_fall lt reset_ns) + reset_ns * (pre_b_fall ge reset_ns)
let hold_margin_ns = reset_ns - ock_rise
let flag_hold_ns = cmp_fall - ock_rise
echo "strobe_ns = $&strobe_ns (later of CMP rising and CMP_B falling)"
echo "decide_ns = $&decide_ns (later of DEC rising and DEC_B falling)"
echo "strobe_skew_ps = $&strobe_skew_ps (CMP_B falling after CMP rising)"
echo "evaluate_after_dec_ns = $&evaluate_after_dec_ns (PRE_B rising after the latch strobe)"
echo "hold_margin_ns = $&hold_margin_ns (first of DEC, DEC_B and PRE_B resetting, after OCK rising)"
echo "flag_hold_ns = $&flag_hold_ns (CMP falling after OCK rising)"

* edge time of the heaviest strobe, 80% to 20% of the supply
let high_level = 0.8 * vnow
let low_level = 0.2 * vnow
meas tran t_high when v(cmp_b)=$&high_level fall=1 td=$&ts
meas tran t_low when v(cmp_b)=$&low_level fall=1 td=$&ts
let cmp_b_fall_time_ps = (t_low - t_high) * 1e12
echo "cmp_b_fall_time_ps = $&cmp_b_fall_time_ps (80% to 20%)"

* average each supply over one period
meas tran iclk avg i(vclkgen) from=$&ts to=$&tstop
meas tran itrack avg i(vtrack) from=$&ts to=$&tstop
let clock_power_mw = -iclk * vnow * 1e3
let track_power_mw = -itrack * vnow * 1e3
let drive_power_mw = clock_power_mw + track_power_mw
echo "clock_power_mw = $&clock_power_mw (clock_gen with its loads)"
echo "track_boost_power_mw = $&track_power_mw (the track-and-hold's own supply)"
echo "clock_and_switch_power_mw = $&drive_power_mw"
echo "clock_failures = $&failures (edges not found)"
.endc
.end
