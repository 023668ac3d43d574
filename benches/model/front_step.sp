* Track-and-hold, kickback and memory of the front end after full-scale steps

* supply, references and bias
vdd vdd 0 {vdd}
vrefp refp_source 0 0.96
rrefp refp_source vrefp 10
vrefn refn_source 0 0.64
rrefn refn_source vrefn 10
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference

* clock through a kit buffer, falling edges sample
vclk clk_source 0 pulse({vdd} 0 @FIRST_EDGE@ 50p 50p 1.95n 4n)
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* lumped gates of the fourteen slices and latches left out, and the ROM and register
cload_cmp cmp 0 100f
cload_cmp_b cmp_b 0 150f
cload_dec dec 0 80f
cload_dec_b dec_b 0 80f
cload_pre_b pre_b 0 100f
cload_ock ock 0 50f
cload_dclk dclk 0 50f

* input through 50 ohm per side
@INPUT@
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

* slices 7 and 8 about transition 8, with their latch
xwin7 vdd 0 op7 on7 op8 on8 nbias iwg7 window
xwin8 vdd 0 op8 on8 op9 on9 nbias iwg8 window
xcmp7 vdd 0 iwg7 pref cmp cmp_b flag7 flag_b7 left7 right7 current_comparator
xcmp8 vdd 0 iwg8 pref cmp cmp_b flag8 flag_b8 left8 right8 current_comparator
xlatch8 vdd 0 dec dec_b right7 left8 won_right7 won_left8 decision_latch
cwire_op8 op8 0 18f $ wire load, to slices 7 and 8 across the pair
cwire_on8 on8 0 18f $ wire load, to slices 7 and 8 across the pair
cwire_iwg7 iwg7 0 5f $ wire load, diode to comparator and copies
cwire_iwg8 iwg8 0 5f $ wire load, diode to comparator and copies
cload_left7 left7 0 10f
cload_right8 right8 0 10f

.save @SAVES@
.tran 10p @STOP@ 0 50p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time
wrdata front_step.txt @SAVES@
.endc
.end
