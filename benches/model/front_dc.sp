* Window and reference currents of every slice in place
* The converter is instantiated exactly as in the converter benches, clock buffer first, so each
* device takes the same mismatch draw as in those benches for the same seed.

* supply and references
vdd vdd 0 {vdd}
vrefp refp_source 0 0.96
rrefp refp_source vrefp 10
vrefn refn_source 0 0.64
rrefn refn_source vrefn 10

* clock held high, so the track-and-hold tracks and the comparators sit in reset
vclk clk_source 0 {vdd}
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
vreset rst_b 0 {vdd}

* differential input through 50 ohm per side
vdiff diff 0 0
einp inp_source 0 vol='0.8 + v(diff) / 2'
einn inn_source 0 vol='0.8 - v(diff) / 2'
rinp inp_source vinp 50
rinn inn_source vinn 50

xdut vinp vinn vrefp vrefn clk rst_b d3 d2 d1 d0 dclk vdd 0 harflash

.control
option numdgt=7
dc vdiff -0.344 0.344 0.008
rusage time
set wr_singlescale
set wr_vecnames
wrdata front_dc.txt v(xdut.holdp) v(xdut.holdn) @COPY_NODES@
.endc
.end
