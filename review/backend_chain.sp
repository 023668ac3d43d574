* Latch, ROM and register chain about transition 8
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/clock_gen.sp
.include $ROOT/netlist/window.sp
.include $ROOT/netlist/current_comparator.sp
.include $ROOT/netlist/decision_latch.sp
.include $ROOT/netlist/rom.sp
.include $ROOT/netlist/output_register.sp
.param delta=0

* supply, bias and reference line, the reference diode current read by an ammeter
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
vref_sense vdd vdd_ref 0
xreference vdd_ref 0 nbias pref reference
cwire_nbias nbias 0 40f $ wire load, bias rail across 16 slices
cwire_pref pref 0 40f $ wire load, reference line across 16 slices

* 250 MHz clock through a kit buffer, sampling edges at 0.5 and 4.5 ns
vclk clk_source 0 pulse({vdd} 0 0.475n 50p 50p 1.95n 4n)
rclk clk_source clk_drive 50
xclock_buffer clk clk_drive vdd 0 sg13g2_buf_8
xclock vdd 0 clk trk trk_b cmp cmp_b dec dec_b pre_b ock dclk clock_gen

* strobe loads of the twelve comparators and twelve latches left out, with the strobe rails
ctrk trk 0 40f
ctrk_b trk_b 0 40f
cload_cmp cmp 0 112f
cload_cmp_b cmp_b 0 148f
cload_dec dec 0 52f
cload_dec_b dec_b 0 52f
cload_dclk dclk 0 1p

* slices 6 to 9, each window with both pairs off and its current set by a sink on IWG
* Iw follows Iref, so the flags sit at the same distance from the threshold at every corner.
* Slices 7 and 8 carry about 1.45 IB as at a transition, I8 - I7 = delta (% of that, given with --param delta=..), and slices 6 and 9 carry 1.0 IB.
vdelta delta_pct 0 {delta}
xwindow6 vdd 0 0 vdd vdd 0 nbias iwg6 window
xwindow7 vdd 0 0 vdd vdd 0 nbias iwg7 window
xwindow8 vdd 0 0 vdd vdd 0 nbias iwg8 window
xwindow9 vdd 0 0 vdd vdd 0 nbias iwg9 window
fsink6 iwg6 0 vref_sense 0.8
fsink7 iwg7 0 vref_sense {1.16 * (1 - delta / 200)}
fsink8 iwg8 0 vref_sense {1.16 * (1 + delta / 200)}
fsink9 iwg9 0 vref_sense 0.8
xcompare6 vdd 0 iwg6 pref cmp cmp_b flag6 flag_b6 il6 ir6 current_comparator
xcompare7 vdd 0 iwg7 pref cmp cmp_b flag7 flag_b7 il7 ir7 current_comparator
xcompare8 vdd 0 iwg8 pref cmp cmp_b flag8 flag_b8 il8 ir8 current_comparator
xcompare9 vdd 0 iwg9 pref cmp cmp_b flag9 flag_b9 il9 ir9 current_comparator

* slice and pair wire loads
cwire_iwg6 iwg6 0 5f $ wire load, diode to comparator and copies
cwire_iwg7 iwg7 0 5f $ wire load, diode to comparator and copies
cwire_iwg8 iwg8 0 5f $ wire load, diode to comparator and copies
cwire_iwg9 iwg9 0 5f $ wire load, diode to comparator and copies
cwire_flag6 flag_b6 0 5f $ wire load, to both switches
cwire_flag7 flag_b7 0 5f $ wire load, to both switches
cwire_flag8 flag_b8 0 5f $ wire load, to both switches
cwire_flag9 flag_b9 0 5f $ wire load, to both switches
cwire_ir6 ir6 0 4f $ wire load, gated current into the latch
cwire_il7 il7 0 4f $ wire load, gated current into the latch
cwire_ir7 ir7 0 4f $ wire load, gated current into the latch
cwire_il8 il8 0 4f $ wire load, gated current into the latch
cwire_ir8 ir8 0 4f $ wire load, gated current into the latch
cwire_il9 il9 0 4f $ wire load, gated current into the latch

* outer copies into latches held at their working level
vil6 il6 0 0.5
vir9 ir9 0 0.5

* latches 6|7, 7|8 and 8|9
xlatch6 vdd 0 dec dec_b ir6 il7 wr6 wl7 decision_latch
xlatch7 vdd 0 dec dec_b ir7 il8 wr7 wl8 decision_latch
xlatch8 vdd 0 dec dec_b ir8 il9 wr8 wl9 decision_latch

* ROM with the other rows idle, and the register
xrom vdd 0 pre_b vdd 0 0 0 0 0 0 0 0 0 0 0 0 wr6 wl7 wr7 wl8 wr8 wl9 0 0 0 0 0 0 0 0 0 0 0 0 vdd g3 g2 g1 g0 valid rom
vrst rst_in 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
xrst rst_b rst_in vdd 0 sg13g2_inv_2
xreg vdd 0 ock rst_b g3 g2 g1 g0 valid d3 d2 d1 d0 output_register
cload_d3 d3 0 15f
cload_d2 d2 0 15f
cload_d1 d1 0 15f
cload_d0 d0 0 15f

.save v(vdd) v(delta_pct) v(clk) v(cmp) v(dec) v(pre_b) v(ock) v(flag6) v(flag7) v(flag8) v(flag9) v(wr7) v(wl8)
.save v(g3) v(g2) v(g1) v(g0) v(valid) v(d3) v(d2) v(d1) v(d0) i(vref_sense)
.save @n.xwindow7.xd.nsg13_lv_pmos[ids] @n.xwindow8.xd.nsg13_lv_pmos[ids]

.control
option method=gear reltol=1e-4
tran 5p 9n 0 10p
let half = v(vdd)[0] / 2
let d = v(delta_pct)[0]

* strobes of the second conversion
meas tran t_edge when v(clk)=$&half fall=1 td=4n
meas tran t_cmp when v(cmp)=$&half rise=1 td=4n
meas tran t_dec when v(dec)=$&half rise=1 td=4n
meas tran t_pre when v(pre_b)=$&half rise=1 td=4n
meas tran t_ock when v(ock)=$&half rise=1 td=4n
let t_read = t_ock - 10p

* flags, window currents and IB at DEC
meas tran m_flag6 max v(flag6) from=$&t_cmp to=$&t_ock
meas tran m_flag7 max v(flag7) from=$&t_cmp to=$&t_ock
meas tran m_flag8 max v(flag8) from=$&t_cmp to=$&t_ock
meas tran m_flag9 max v(flag9) from=$&t_cmp to=$&t_ock
let flag_errors = (m_flag6 gt half) + (m_flag7 le half) + (m_flag8 le half) + (m_flag9 gt half)
let iref = i(vref_sense)
meas tran m_iref find iref at=$&t_dec
let ib_ua = m_iref / 1.25 * 1e6
let window7 = abs(@n.xwindow7.xd.nsg13_lv_pmos[ids])
let window8 = abs(@n.xwindow8.xd.nsg13_lv_pmos[ids])
meas tran m_iw7 find window7 at=$&t_dec
meas tran m_iw8 find window8 at=$&t_dec
let iw_difference_ua = (m_iw8 - m_iw7) * 1e6

* rows of latch 7|8 at PRE_B and at OCK, the ROM word at OCK, the code after OCK
meas tran ewr7 find v(wr7) at=$&t_pre
meas tran ewl8 find v(wl8) at=$&t_pre
meas tran mwr7 find v(wr7) at=$&t_read
meas tran mwl8 find v(wl8) at=$&t_read
meas tran mg3 find v(g3) at=$&t_read
meas tran mg2 find v(g2) at=$&t_read
meas tran mg1 find v(g1) at=$&t_read
meas tran mg0 find v(g0) at=$&t_read
meas tran mv find v(valid) at=$&t_read
meas tran md3 find v(d3) at=8.4n
meas tran md2 find v(d2) at=8.4n
meas tran md1 find v(d1) at=8.4n
meas tran md0 find v(d0) at=8.4n
let code = 8 * (md3 gt half) + 4 * (md2 gt half) + 2 * (md1 gt half) + (md0 gt half)
let gray = 8 * (mg3 gt half) + 4 * (mg2 gt half) + 2 * (mg1 gt half) + (mg0 gt half)
let early = 10 * (ewr7 gt half) + (ewl8 gt half)
let rows = 10 * (mwr7 gt half) + (mwl8 gt half)
let valid_word = mv gt half
let errors = (code ne 7) * (code ne 8)
let right = (d gt 0) * (code eq 8) + (d lt 0) * (code eq 7) + (d eq 0) * ((code eq 7) + (code eq 8))
echo "I8 - I7 = $&d % (IB $&ib_ua uA, window currents $&iw_difference_ua uA apart at DEC): latch 7|8 WA WB at PRE_B $&early, at OCK $&rows, Gray word $&gray, valid $&valid_word, code $&code"

* times after DEC
meas tran t_valid when v(valid)=$&half rise=1 td=$&t_dec
let valid_ps = (t_valid - t_dec) * 1e12
let ock_ps = (t_ock - t_dec) * 1e12
let dec_ns = (t_dec - t_edge) * 1e9
echo "chain_dec_after_edge_ns = $&dec_ns"
echo "chain_valid_after_dec_ps = $&valid_ps"
echo "chain_ock_after_dec_ps = $&ock_ps"
echo "chain_code = $&code"
echo "chain_rom_word = $&gray"
echo "chain_larger_current_wins = $&right"
echo "chain_flag_errors = $&flag_errors (slices 7 and 8 flag, 6 and 9 do not)"
echo "chain_errors = $&errors (code other than 7 or 8)"
.endc
.end
