* Flag thresholds of sixteen current comparators

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference

* one conversion, sampling edge at 0.5 ns
vclk clk_source 0 pulse({vdd} 0 0.475n 50p 50p 1.95n 4n)
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen
cload_dec dec 0 80f
cload_dec_b dec_b 0 80f
cload_pre_b pre_b 0 100f
cload_ock ock 0 50f
cload_dclk dclk 0 50f

* each window diode voltage set to the reference line's plus its own trial difference
* The difference moves the copy current against Iref as the window current would, and the
* comparator's threshold is then read as the difference of its two load voltages.
vtrial0 trial0 0 0
eiwg0 iwg0 trial0 pref 0 1
xcmp0 vdd 0 iwg0 pref cmp cmp_b flag0 flag_b0 left0 right0 current_comparator
cload_left0 left0 0 10f
cload_right0 right0 0 10f
vtrial1 trial1 0 0
eiwg1 iwg1 trial1 pref 0 1
xcmp1 vdd 0 iwg1 pref cmp cmp_b flag1 flag_b1 left1 right1 current_comparator
cload_left1 left1 0 10f
cload_right1 right1 0 10f
vtrial2 trial2 0 0
eiwg2 iwg2 trial2 pref 0 1
xcmp2 vdd 0 iwg2 pref cmp cmp_b flag2 flag_b2 left2 right2 current_comparator
cload_left2 left2 0 10f
cload_right2 right2 0 10f
vtrial3 trial3 0 0
eiwg3 iwg3 trial3 pref 0 1
xcmp3 vdd 0 iwg3 pref cmp cmp_b flag3 flag_b3 left3 right3 current_comparator
cload_left3 left3 0 10f
cload_right3 right3 0 10f
vtrial4 trial4 0 0
eiwg4 iwg4 trial4 pref 0 1
xcmp4 vdd 0 iwg4 pref cmp cmp_b flag4 flag_b4 left4 right4 current_comparator
cload_left4 left4 0 10f
cload_right4 right4 0 10f
vtrial5 trial5 0 0
eiwg5 iwg5 trial5 pref 0 1
xcmp5 vdd 0 iwg5 pref cmp cmp_b flag5 flag_b5 left5 right5 current_comparator
cload_left5 left5 0 10f
cload_right5 right5 0 10f
vtrial6 trial6 0 0
eiwg6 iwg6 trial6 pref 0 1
xcmp6 vdd 0 iwg6 pref cmp cmp_b flag6 flag_b6 left6 right6 current_comparator
cload_left6 left6 0 10f
cload_right6 right6 0 10f
vtrial7 trial7 0 0
eiwg7 iwg7 trial7 pref 0 1
xcmp7 vdd 0 iwg7 pref cmp cmp_b flag7 flag_b7 left7 right7 current_comparator
cload_left7 left7 0 10f
cload_right7 right7 0 10f
vtrial8 trial8 0 0
eiwg8 iwg8 trial8 pref 0 1
xcmp8 vdd 0 iwg8 pref cmp cmp_b flag8 flag_b8 left8 right8 current_comparator
cload_left8 left8 0 10f
cload_right8 right8 0 10f
vtrial9 trial9 0 0
eiwg9 iwg9 trial9 pref 0 1
xcmp9 vdd 0 iwg9 pref cmp cmp_b flag9 flag_b9 left9 right9 current_comparator
cload_left9 left9 0 10f
cload_right9 right9 0 10f
vtrial10 trial10 0 0
eiwg10 iwg10 trial10 pref 0 1
xcmp10 vdd 0 iwg10 pref cmp cmp_b flag10 flag_b10 left10 right10 current_comparator
cload_left10 left10 0 10f
cload_right10 right10 0 10f
vtrial11 trial11 0 0
eiwg11 iwg11 trial11 pref 0 1
xcmp11 vdd 0 iwg11 pref cmp cmp_b flag11 flag_b11 left11 right11 current_comparator
cload_left11 left11 0 10f
cload_right11 right11 0 10f
vtrial12 trial12 0 0
eiwg12 iwg12 trial12 pref 0 1
xcmp12 vdd 0 iwg12 pref cmp cmp_b flag12 flag_b12 left12 right12 current_comparator
cload_left12 left12 0 10f
cload_right12 right12 0 10f
vtrial13 trial13 0 0
eiwg13 iwg13 trial13 pref 0 1
xcmp13 vdd 0 iwg13 pref cmp cmp_b flag13 flag_b13 left13 right13 current_comparator
cload_left13 left13 0 10f
cload_right13 right13 0 10f
vtrial14 trial14 0 0
eiwg14 iwg14 trial14 pref 0 1
xcmp14 vdd 0 iwg14 pref cmp cmp_b flag14 flag_b14 left14 right14 current_comparator
cload_left14 left14 0 10f
cload_right14 right14 0 10f
vtrial15 trial15 0 0
eiwg15 iwg15 trial15 pref 0 1
xcmp15 vdd 0 iwg15 pref cmp cmp_b flag15 flag_b15 left15 right15 current_comparator
cload_left15 left15 0 10f
cload_right15 right15 0 10f

@CONTROL@
.end
