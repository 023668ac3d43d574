* Clock phase timing
.include $ROOT/netlist/clock_gen.sp
.include $ROOT/netlist/track_hold.sp

* supplies, the clock generator on its own for power
vclkgen vddc 0 {vdd}
vsup vdd 0 {vdd}

* 250 MHz clock from 50 ohm, 50 ps edges
vclk src 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk src clk 50
xclk vddc 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* real track-and-hold on TRK and TRK_B with its hold loads
vinp vinp 0 0.8
vinn vinn 0 0.8
xth vdd 0 vinp vinn trk trk_b holdp holdn track_hold
clp holdp 0 0.6p
cln holdn 0 0.6p

* next-stage loads
ccmp cmp 0 300f
ccmpb cmp_b 0 900f
cdec dec 0 80f
cdecb dec_b 0 80f
cpreb pre_b 0 30f
cock ock 0 15f
cdclk dclk 0 1p

.ic v(holdp)=0.8 v(holdn)=0.8
.save v(clk) i(vclkgen) v(trk) v(trk_b) v(cmp) v(cmp_b) v(dec) v(dec_b) v(pre_b) v(ock) v(dclk)

.control
tran 5p 20n 0 10p uic

* find the sampling edge and every edge in the period after it
meas tran vnow find v(clk) at=2n
let half = vnow / 2
echo run: sampling edge is the third falling edge of CLK
meas tran ts when v(clk)=$&half fall=3
let tstop = ts + 4n
meas tran t_trk_rise when v(trk)=$&half rise=1 td=$&ts
meas tran t_trk_fall when v(trk)=$&half fall=1 td=$&ts
meas tran t_trk_b_rise when v(trk_b)=$&half rise=1 td=$&ts
meas tran t_trk_b_fall when v(trk_b)=$&half fall=1 td=$&ts
meas tran t_cmp_rise when v(cmp)=$&half rise=1 td=$&ts
meas tran t_cmp_fall when v(cmp)=$&half fall=1 td=$&ts
meas tran t_cmp_b_rise when v(cmp_b)=$&half rise=1 td=$&ts
meas tran t_cmp_b_fall when v(cmp_b)=$&half fall=1 td=$&ts
meas tran t_dec_rise when v(dec)=$&half rise=1 td=$&ts
meas tran t_dec_fall when v(dec)=$&half fall=1 td=$&ts
meas tran t_dec_b_rise when v(dec_b)=$&half rise=1 td=$&ts
meas tran t_dec_b_fall when v(dec_b)=$&half fall=1 td=$&ts
meas tran t_pre_b_rise when v(pre_b)=$&half rise=1 td=$&ts
meas tran t_pre_b_fall when v(pre_b)=$&half fall=1 td=$&ts
meas tran t_ock_rise when v(ock)=$&half rise=1 td=$&ts
meas tran t_ock_fall when v(ock)=$&half fall=1 td=$&ts
meas tran t_dclk_rise when v(dclk)=$&half rise=1 td=$&ts
meas tran t_dclk_fall when v(dclk)=$&half fall=1 td=$&ts

* report from the sampling edge
let trk_rise_ns = (t_trk_rise - ts) * 1e9
let trk_fall_ns = (t_trk_fall - ts) * 1e9
let trk_b_rise_ns = (t_trk_b_rise - ts) * 1e9
let trk_b_fall_ns = (t_trk_b_fall - ts) * 1e9
let cmp_rise_ns = (t_cmp_rise - ts) * 1e9
let cmp_fall_ns = (t_cmp_fall - ts) * 1e9
let cmp_b_rise_ns = (t_cmp_b_rise - ts) * 1e9
let cmp_b_fall_ns = (t_cmp_b_fall - ts) * 1e9
let dec_rise_ns = (t_dec_rise - ts) * 1e9
let dec_fall_ns = (t_dec_fall - ts) * 1e9
let dec_b_rise_ns = (t_dec_b_rise - ts) * 1e9
let dec_b_fall_ns = (t_dec_b_fall - ts) * 1e9
let pre_b_rise_ns = (t_pre_b_rise - ts) * 1e9
let pre_b_fall_ns = (t_pre_b_fall - ts) * 1e9
let ock_rise_ns = (t_ock_rise - ts) * 1e9
let ock_fall_ns = (t_ock_fall - ts) * 1e9
let dclk_rise_ns = (t_dclk_rise - ts) * 1e9
let dclk_fall_ns = (t_dclk_fall - ts) * 1e9
let hold_margin_ns = dec_fall_ns - ock_rise_ns

* average the generator's own supply over one period
meas tran iavg avg i(vclkgen) from=$&ts to=$&tstop
let power_mw = -iavg * vnow * 1e3
print trk_rise_ns trk_fall_ns trk_b_rise_ns trk_b_fall_ns cmp_rise_ns cmp_fall_ns cmp_b_rise_ns cmp_b_fall_ns dec_rise_ns dec_fall_ns
print dec_b_rise_ns dec_b_fall_ns pre_b_rise_ns pre_b_fall_ns ock_rise_ns ock_fall_ns dclk_rise_ns dclk_fall_ns
print hold_margin_ns power_mw
.endc
.end
