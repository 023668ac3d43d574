* harflash top level

.subckt harflash VINP VINN VREFP VREFN CLK RST_B D3 D2 D1 D0 DCLK VDD VSS

* bias, clocks, track-and-hold and ladder
xbias VDD VSS nbias pbias bias
xreference VDD VSS nbias pref reference
xclock VDD VSS CLK trk trk_b cmp cmp_b dec dec_b pre_b ock DCLK clock_gen
xhold VDD VSS VINP VINN trk trk_b holdp holdn track_hold
xladder VDD VSS VREFP VREFN tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder

* slice pairs; preamp 0 sits at -320 mV and is switched off, so the lowest window edge is tied inside
xpair0 VDD VSS holdp holdn VREFN VREFP tap1 tap15 VSS nbias pref VDD VSS outp2 outn2
+ outp0 outn0 cmp cmp_b dec dec_b left0 right1 won_right0 won_left1 slice_pair
xpair1 VDD VSS holdp holdn tap2 tap14 tap3 tap13 nbias nbias pref outp2 outn2 outp4 outn4
+ outp2 outn2 cmp cmp_b dec dec_b left2 right3 won_right2 won_left3 slice_pair
xpair2 VDD VSS holdp holdn tap4 tap12 tap5 tap11 nbias nbias pref outp4 outn4 outp6 outn6
+ outp4 outn4 cmp cmp_b dec dec_b left4 right5 won_right4 won_left5 slice_pair
xpair3 VDD VSS holdp holdn tap6 tap10 tap7 tap9 nbias nbias pref outp6 outn6 outp8 outn8
+ outp6 outn6 cmp cmp_b dec dec_b left6 right7 won_right6 won_left7 slice_pair
xpair4 VDD VSS holdp holdn tap8 tap8 tap9 tap7 nbias nbias pref outp8 outn8 outp10 outn10
+ outp8 outn8 cmp cmp_b dec dec_b left8 right9 won_right8 won_left9 slice_pair
xpair5 VDD VSS holdp holdn tap10 tap6 tap11 tap5 nbias nbias pref outp10 outn10 outp12 outn12
+ outp10 outn10 cmp cmp_b dec dec_b left10 right11 won_right10 won_left11 slice_pair
xpair6 VDD VSS holdp holdn tap12 tap4 tap13 tap3 nbias nbias pref outp12 outn12 outp14 outn14
+ outp12 outn12 cmp cmp_b dec dec_b left12 right13 won_right12 won_left13 slice_pair
xpair7 VDD VSS holdp holdn tap14 tap2 tap15 tap1 nbias nbias pref outp14 outn14 VSS VDD
+ outp14 outn14 cmp cmp_b dec dec_b left14 right15 won_right14 won_left15 slice_pair

* latches between pairs
xlatch1 VDD VSS dec dec_b right1 left2 won_right1 won_left2 decision_latch
xlatch3 VDD VSS dec dec_b right3 left4 won_right3 won_left4 decision_latch
xlatch5 VDD VSS dec dec_b right5 left6 won_right5 won_left6 decision_latch
xlatch7 VDD VSS dec dec_b right7 left8 won_right7 won_left8 decision_latch
xlatch9 VDD VSS dec dec_b right9 left10 won_right9 won_left10 decision_latch
xlatch11 VDD VSS dec dec_b right11 left12 won_right11 won_left12 decision_latch
xlatch13 VDD VSS dec dec_b right13 left14 won_right13 won_left14 decision_latch

* the outermost slices have one neighbour, so their open side always wins
xrom VDD VSS pre_b VDD won_right0 won_left1 won_right1 won_left2 won_right2 won_left3 won_right3 won_left4 won_right4 won_left5 won_right5 won_left6 won_right6 won_left7 won_right7 won_left8 won_right8 won_left9 won_right9 won_left10 won_right10 won_left11 won_right11 won_left12 won_right12 won_left13 won_right13 won_left14 won_right14 won_left15 VDD g3 g2 g1 g0 valid rom
xregister VDD VSS ock RST_B g3 g2 g1 g0 valid D3 D2 D1 D0 output_register

* wire loads, edge slices' open latch inputs
cwire_left0 left0 VSS 4f $ wire load, unused gated current of slice 0
cwire_right15 right15 VSS 4f $ wire load, unused gated current of slice 15
cwire_holdp holdp VSS 40f $ wire load, hold rail across 16 slices
cwire_holdn holdn VSS 40f $ wire load, hold rail across 16 slices
cwire_cmp cmp VSS 40f $ wire load, strobe rail across 16 slices
cwire_cmp_b cmp_b VSS 40f $ wire load, strobe rail across 16 slices
cwire_dec dec VSS 40f $ wire load, latch rail across 15 latches
cwire_dec_b dec_b VSS 40f $ wire load, latch rail across 15 latches
cwire_nbias nbias VSS 40f $ wire load, bias rail across 16 slices
cwire_pref pref VSS 40f $ wire load, reference line across 16 slices
cwire_tap1 tap1 VSS 10f $ wire load, tap to its two preamps
cwire_tap2 tap2 VSS 10f $ wire load, tap to its two preamps
cwire_tap3 tap3 VSS 10f $ wire load, tap to its two preamps
cwire_tap4 tap4 VSS 10f $ wire load, tap to its two preamps
cwire_tap5 tap5 VSS 10f $ wire load, tap to its two preamps
cwire_tap6 tap6 VSS 10f $ wire load, tap to its two preamps
cwire_tap7 tap7 VSS 10f $ wire load, tap to its two preamps
cwire_tap8 tap8 VSS 10f $ wire load, tap to its two preamps
cwire_tap9 tap9 VSS 10f $ wire load, tap to its two preamps
cwire_tap10 tap10 VSS 10f $ wire load, tap to its two preamps
cwire_tap11 tap11 VSS 10f $ wire load, tap to its two preamps
cwire_tap12 tap12 VSS 10f $ wire load, tap to its two preamps
cwire_tap13 tap13 VSS 10f $ wire load, tap to its two preamps
cwire_tap14 tap14 VSS 10f $ wire load, tap to its two preamps
cwire_tap15 tap15 VSS 10f $ wire load, tap to its two preamps
.ends harflash
