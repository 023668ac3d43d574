* Unresolved band of one decision latch between two flagged neighbours

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
xreference vdd 0 nbias pref reference

* conversions every 4 ns, sampling edges from 0.5 ns
vclk clk_source 0 pulse({vdd} 0 0.475n 50p 50p 1.95n 4n)
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen
* loads of the fourteen comparators and twelve latches left out, and of the ROM and register
cload_cmp cmp 0 85f
cload_cmp_b cmp_b 0 85f
cload_dec dec 0 105f
cload_dec_b dec_b 0 105f
cload_pre_b pre_b 0 100f
cload_ock ock 0 50f
cload_dclk dclk 0 50f

* both window diodes below the reference line by a common level, as at a transition where both
* slices flag, and apart by the trial difference: a positive trial gives the upper slice more current
vcommon common 0 0
vtrial trial 0 0
biwgl iwgl 0 v = v(pref) + v(common) + v(trial) / 2
biwgu iwgu 0 v = v(pref) + v(common) - v(trial) / 2

* the two comparators, each with its gated copies to the latch under test and to an outer latch
xlower vdd 0 iwgl pref cmp cmp_b flagl flag_bl below_right lower_right current_comparator
xupper vdd 0 iwgu pref cmp cmp_b flagu flag_bu upper_left above_left current_comparator
cwire_right lower_right 0 4f $ wire load, gated current into the latch, as in the slice pair
cwire_left upper_left 0 4f $ wire load, gated current into the latch, as in the slice pair
cwire_below below_right 0 4f
cwire_above above_left 0 4f

* latch under test, and the outer latches whose far sides see no current
xlatch vdd 0 dec dec_b lower_right upper_left won_lower won_upper decision_latch
xlatch_below vdd 0 dec dec_b open_below below_right won_below lost_below decision_latch
xlatch_above vdd 0 dec dec_b above_left open_above lost_above won_above decision_latch
copen_below open_below 0 4f
copen_above open_above 0 4f

* each latch output drives one ROM row gate and its wire
cwon_lower won_lower 0 10f
cwon_upper won_upper 0 10f
cwon_below won_below 0 10f
clost_below lost_below 0 10f
clost_above lost_above 0 10f
cwon_above won_above 0 10f

@CONTROL@
.end
