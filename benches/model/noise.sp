* Input-referred noise of the track-and-hold and preamp 8 in track

* supply, references and bias
vdd vdd 0 {vdd}
vrefp refp_source 0 0.96
rrefp refp_source vrefp 10
vrefn refn_source 0 0.64
rrefn refn_source vrefn 10
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference

* clock held high, so the track-and-hold tracks
vclk clk_source 0 {vdd}
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* differential input through 50 ohm per side, at threshold 8
vdiff diff 0 dc 0 ac 1
einp inp_source 0 vol='0.8 + v(diff) / 2'
einn inn_source 0 vol='0.8 - v(diff) / 2'
rinp inp_source vinp 50
rinn inn_source vinn 50

xhold vdd 0 vinp vinn trk trk_b holdp holdn track_hold
xladder vdd 0 vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
cwire_holdp holdp 0 40f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 40f $ wire load, hold rail across 16 slices

* all fifteen preamps load the hold node
xpre1 vdd 0 holdp holdn tap1 tap15 nbias pref op1 on1 preamp
xpre2 vdd 0 holdp holdn tap2 tap14 nbias pref op2 on2 preamp
xpre3 vdd 0 holdp holdn tap3 tap13 nbias pref op3 on3 preamp
xpre4 vdd 0 holdp holdn tap4 tap12 nbias pref op4 on4 preamp
xpre5 vdd 0 holdp holdn tap5 tap11 nbias pref op5 on5 preamp
xpre6 vdd 0 holdp holdn tap6 tap10 nbias pref op6 on6 preamp
xpre7 vdd 0 holdp holdn tap7 tap9 nbias pref op7 on7 preamp
xpre8 vdd 0 holdp holdn tap8 tap8 nbias pref op8 on8 preamp
xpre9 vdd 0 holdp holdn tap9 tap7 nbias pref op9 on9 preamp
xpre10 vdd 0 holdp holdn tap10 tap6 nbias pref op10 on10 preamp
xpre11 vdd 0 holdp holdn tap11 tap5 nbias pref op11 on11 preamp
xpre12 vdd 0 holdp holdn tap12 tap4 nbias pref op12 on12 preamp
xpre13 vdd 0 holdp holdn tap13 tap3 nbias pref op13 on13 preamp
xpre14 vdd 0 holdp holdn tap14 tap2 nbias pref op14 on14 preamp
xpre15 vdd 0 holdp holdn tap15 tap1 nbias pref op15 on15 preamp

* the two window pairs on preamp 8
xwin7 vdd 0 op7 on7 op8 on8 nbias iwg7 window
xwin8 vdd 0 op8 on8 op9 on9 nbias iwg8 window
cwire_op8 op8 0 18f $ wire load, to slices 7 and 8 across the pair
cwire_on8 on8 0 18f $ wire load, to slices 7 and 8 across the pair

.control
option numdgt=7

* small-signal gain at the threshold
dc vdiff -0.002 0.002 0.002
let gain = (v(op8)[2] - v(op8)[0] - v(on8)[2] + v(on8)[0]) / 0.004
echo "preamp_gain = $&gain"
let gain_abs = abs(gain)
set gain_kept = "$&gain_abs"

* output noise over the preamp's bandwidth; KLU breaks .noise
option sparse
noise v(op8, on8) vdiff dec 10 1e6 3e10
setplot noise2
let input_rms = onoise_total / $gain_kept
echo "output_noise_rms = $&onoise_total"
echo "noise_input_rms_v = $&input_rms"
rusage time
.endc
.end
