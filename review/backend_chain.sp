* Latch, ROM and register chain about transition 8
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/decision_latch.sp
.include $ROOT/netlist/rom.sp
.include $ROOT/netlist/output_register.sp

* slices 6 to 9 about transition 8, with latches 6|7, 7|8 and 8|9, ROM and register
.subckt chain vdd flag_in dec_in ock_in rst_b wr7 wl8 g3 g2 g1 g0 v d3 d2 d1 d0 i7=90u i8=90u
xflag flag_b flag_in vdd 0 sg13g2_inv_4
xdecb dec_b dec_in vdd 0 sg13g2_inv_4
xdec dec dec_b vdd 0 sg13g2_inv_4
xpre pre_b dec vdd 0 sg13g2_buf_2
xock ock ock_in vdd 0 sg13g2_inv_2
cwire_dec dec 0 40f $ wire load, DEC along fifteen latches
cwire_decb dec_b 0 40f $ wire load, DEC_B along fifteen latches

* gated 4 x Iw copies, each diode fed by an ideal current source
ib7 gate7 0 {i7/4}
xd7 gate7 gate7 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl7 copyl7 gate7 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u
xsl7 il7 flag_b copyl7 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcr7 copyr7 gate7 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u
xsr7 ir7 flag_b copyr7 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
ib8 gate8 0 {i8/4}
xd8 gate8 gate8 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl8 copyl8 gate8 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u
xsl8 il8 flag_b copyl8 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcr8 copyr8 gate8 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u
xsr8 ir8 flag_b copyr8 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* slices 6 and 9 are outside the flag zone, their switches stay off
ib6 gate6 0 15u
xd6 gate6 gate6 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcr6 copyr6 gate6 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u
xsr6 ir6 vdd copyr6 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
ib9 gate9 0 15u
xd9 gate9 gate9 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcl9 copyl9 gate9 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=1.36p ad=2.72p ps=10.72u pd=10.72u
xsl9 il9 vdd copyl9 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_ir6 ir6 0 8f $ wire load, copy to latch
cwire_il7 il7 0 8f $ wire load, copy to latch
cwire_ir7 ir7 0 8f $ wire load, copy to latch
cwire_il8 il8 0 8f $ wire load, copy to latch
cwire_ir8 ir8 0 8f $ wire load, copy to latch
cwire_il9 il9 0 8f $ wire load, copy to latch

xl67 vdd 0 dec dec_b ir6 il7 wr6 wl7 decision_latch
xl78 vdd 0 dec dec_b ir7 il8 wr7 wl8 decision_latch
xl89 vdd 0 dec dec_b ir8 il9 wr8 wl9 decision_latch
cwire_wr6 wr6 0 10f $ wire load, latch to ROM
cwire_wl7 wl7 0 10f $ wire load, latch to ROM
cwire_wr7 wr7 0 10f $ wire load, latch to ROM
cwire_wl8 wl8 0 10f $ wire load, latch to ROM
cwire_wr8 wr8 0 10f $ wire load, latch to ROM
cwire_wl9 wl9 0 10f $ wire load, latch to ROM

xrom vdd 0 pre_b vdd 0 0 0 0 0 0 0 0 0 0 0 0 wr6 wl7 wr7 wl8 wr8 wl9 0 0 0 0 0 0 0 0 0 0 0 0 vdd g3 g2 g1 g0 v rom
xreg vdd 0 ock rst_b g3 g2 g1 g0 v d3 d2 d1 d0 output_register
cload_d3 d3 0 15f
cload_d2 d2 0 15f
cload_d1 d1 0 15f
cload_d0 d0 0 15f
.ends chain

vdd vdd 0 {vdd}

* phases of the slow plan, flags 0.85 to 2.85 ns, DEC 1.05 to 2.9 ns, OCK at 2.45 ns
vflag flag_in 0 pulse(0 {vdd} 0.80n 50p 50p 2.0n 4.0n)
vdec dec_in 0 pulse(0 {vdd} 0.98n 50p 50p 1.85n 4.0n)
vock ock_in 0 pulse({vdd} 0 2.38n 50p 50p 1.95n 4.0n)
vrst rst_in 0 pwl(0 {vdd} 3.0n {vdd} 3.05n 0)
xrst rst_b rst_in vdd 0 sg13g2_inv_2

* a reset cycle, then one conversion with I8 - I7 = delta (uA, given with --param delta=..)
vdelta delta_ua 0 {delta}
xchain0 vdd flag_in dec_in ock_in rst_b wr7_0 wl8_0 g3_0 g2_0 g1_0 g0_0 v_0 d3_0 d2_0 d1_0 d0_0 chain i7=90u i8={90u + delta * 1u}

.save v(vdd) v(delta_ua) v(xchain0.dec) v(xchain0.ock) v(wr7_0) v(wl8_0) v(g3_0) v(g2_0) v(g1_0) v(g0_0) v(v_0) v(d3_0) v(d2_0) v(d1_0) v(d0_0)
.tran 5p 8.0n 0 20p

.control
run
let half = v(vdd)[0] / 2
let d = v(delta_ua)[0]
let errors = 0
let sevens = 0
let eights = 0
let right = 0
meas tran mwr7_0 find v(wr7_0) at=6.400e-9
meas tran mwl8_0 find v(wl8_0) at=6.400e-9
meas tran mg3_0 find v(g3_0) at=6.400e-9
meas tran mg2_0 find v(g2_0) at=6.400e-9
meas tran mg1_0 find v(g1_0) at=6.400e-9
meas tran mg0_0 find v(g0_0) at=6.400e-9
meas tran mv_0 find v(v_0) at=6.400e-9
meas tran ewr7_0 find v(wr7_0) at=5.600e-9
meas tran ewl8_0 find v(wl8_0) at=5.600e-9
meas tran md3_0 find v(d3_0) at=7.500e-9
meas tran md2_0 find v(d2_0) at=7.500e-9
meas tran md1_0 find v(d1_0) at=7.500e-9
meas tran md0_0 find v(d0_0) at=7.500e-9
let code = 8 * (md3_0 gt half) + 4 * (md2_0 gt half) + 2 * (md1_0 gt half) + (md0_0 gt half)
let gray = 8 * (mg3_0 gt half) + 4 * (mg2_0 gt half) + 2 * (mg1_0 gt half) + (mg0_0 gt half)
let early = 10 * (ewr7_0 gt half) + (ewl8_0 gt half)
let rows = 10 * (mwr7_0 gt half) + (mwl8_0 gt half)
let valid = mv_0 gt half
let errors = errors + (code ne 7) * (code ne 8)
let sevens = sevens + (code eq 7)
let eights = eights + (code eq 8)
let right = (d gt 0) * (code eq 8) + (d lt 0) * (code eq 7) + (d eq 0) * ((code eq 7) + (code eq 8))
echo "I8 - I7 = $&d uA: latch 7|8 WA WB at 1.6 ns $&early, at 2.4 ns $&rows, Gray word $&gray, valid $&valid, code $&code"
meas tran tdec when v(xchain0.dec)=$&half rise=1 from=4.0e-9
meas tran tvalid when v(v_0)=$&half rise=1 from=4.0e-9
meas tran tock when v(xchain0.ock)=$&half rise=1 from=4.0e-9
let valid_ps = (tvalid - tdec) * 1e12
let ock_ps = (tock - tdec) * 1e12
echo "chain_valid_after_dec_ps = $&valid_ps"
echo "chain_ock_after_dec_ps = $&ock_ps"
echo "chain_code = $&code"
echo "chain_rom_word = $&gray"
echo "chain_larger_current_wins = $&right"
echo "chain_errors = $&errors (code other than 7 or 8)"
.endc
.end
