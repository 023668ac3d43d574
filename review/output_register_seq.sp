* Output register sequence
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/output_register.sp

vdd vdd 0 {vdd}
vreg vdd_reg 0 {vdd}

* OCK at 1.63 ns of each cycle, the typical two thirds of 2.45 ns
vock ock_in 0 pulse({vdd} 0 1.58n 50p 50p 1.95n 4.0n)
xock ock ock_in vdd 0 sg13g2_inv_2

* reset for the first two cycles
vrst rst_in 0 pwl(0 {vdd} 7.9n {vdd} 7.95n 0)
xrst rst_b rst_in vdd 0 sg13g2_inv_1

* ROM outputs, valid from 1.0 ns to 1.95 ns, zero while precharged
vg3 g3_in 0 pwl(0 {vdd} 21.000n {vdd} 21.050n 0 21.950n 0 22.000n {vdd} 25.000n {vdd} 25.050n 0 25.950n 0 26.000n {vdd} 37.000n {vdd} 37.050n 0 37.950n 0 38.000n {vdd} 49.000n {vdd} 49.050n 0 49.950n 0 50.000n {vdd} 57.000n {vdd} 57.050n 0 57.950n 0 58.000n {vdd} 61.000n {vdd} 61.050n 0 61.950n 0 62.000n {vdd})
xg3 g3 g3_in vdd 0 sg13g2_inv_1
vg2 g2_in 0 pwl(0 {vdd} 1.000n {vdd} 1.050n 0 1.950n 0 2.000n {vdd} 5.000n {vdd} 5.050n 0 5.950n 0 6.000n {vdd} 9.000n {vdd} 9.050n 0 9.950n 0 10.000n {vdd} 13.000n {vdd} 13.050n 0 13.950n 0 14.000n {vdd} 21.000n {vdd} 21.050n 0 21.950n 0 22.000n {vdd} 57.000n {vdd} 57.050n 0 57.950n 0 58.000n {vdd})
xg2 g2 g2_in vdd 0 sg13g2_inv_1
vg1 g1_in 0 pwl(0 {vdd} 37.000n {vdd} 37.050n 0 37.950n 0 38.000n {vdd} 41.000n {vdd} 41.050n 0 41.950n 0 42.000n {vdd} 61.000n {vdd} 61.050n 0 61.950n 0 62.000n {vdd})
xg1 g1 g1_in vdd 0 sg13g2_inv_1
vg0 g0_in 0 pwl(0 {vdd} 1.000n {vdd} 1.050n 0 1.950n 0 2.000n {vdd} 5.000n {vdd} 5.050n 0 5.950n 0 6.000n {vdd} 13.000n {vdd} 13.050n 0 13.950n 0 14.000n {vdd} 49.000n {vdd} 49.050n 0 49.950n 0 50.000n {vdd} 57.000n {vdd} 57.050n 0 57.950n 0 58.000n {vdd} 61.000n {vdd} 61.050n 0 61.950n 0 62.000n {vdd})
xg0 g0 g0_in vdd 0 sg13g2_inv_1
vv v_in 0 pwl(0 {vdd} 1.000n {vdd} 1.050n 0 1.950n 0 2.000n {vdd} 5.000n {vdd} 5.050n 0 5.950n 0 6.000n {vdd} 9.000n {vdd} 9.050n 0 9.950n 0 10.000n {vdd} 13.000n {vdd} 13.050n 0 13.950n 0 14.000n {vdd} 21.000n {vdd} 21.050n 0 21.950n 0 22.000n {vdd} 25.000n {vdd} 25.050n 0 25.950n 0 26.000n {vdd} 33.000n {vdd} 33.050n 0 33.950n 0 34.000n {vdd} 37.000n {vdd} 37.050n 0 37.950n 0 38.000n {vdd} 41.000n {vdd} 41.050n 0 41.950n 0 42.000n {vdd} 49.000n {vdd} 49.050n 0 49.950n 0 50.000n {vdd} 57.000n {vdd} 57.050n 0 57.950n 0 58.000n {vdd} 61.000n {vdd} 61.050n 0 61.950n 0 62.000n {vdd})
xv v v_in vdd 0 sg13g2_inv_1

xreg vdd_reg 0 ock rst_b g3 g2 g1 g0 v d3 d2 d1 d0 output_register

* pad drivers and wire
cload_d3 d3 0 15f
cload_d2 d2 0 15f
cload_d1 d1 0 15f
cload_d0 d0 0 15f

.save v(vdd) v(ock) v(g3) v(xreg.n0) v(d3) v(d2) v(d1) v(d0) i(vreg)
.tran 5p 64.0n 0 20p

.control
run
let half = v(vdd)[0] / 2
let errors = 0
meas tran d3c0 find v(d3) at=2.530e-9
meas tran d2c0 find v(d2) at=2.530e-9
meas tran d1c0 find v(d1) at=2.530e-9
meas tran d0c0 find v(d0) at=2.530e-9
let code = 8 * (d3c0 gt half) + 4 * (d2c0 gt half) + 2 * (d1c0 gt half) + (d0c0 gt half)
let ok = code eq 0
let errors = errors + 1 - ok
echo "cycle 0: Gray 5 reset, captured $&code, expected 0, match $&ok"
meas tran d3c1 find v(d3) at=6.530e-9
meas tran d2c1 find v(d2) at=6.530e-9
meas tran d1c1 find v(d1) at=6.530e-9
meas tran d0c1 find v(d0) at=6.530e-9
let code = 8 * (d3c1 gt half) + 4 * (d2c1 gt half) + 2 * (d1c1 gt half) + (d0c1 gt half)
let ok = code eq 0
let errors = errors + 1 - ok
echo "cycle 1: Gray 5 reset, captured $&code, expected 0, match $&ok"
meas tran d3c2 find v(d3) at=10.530e-9
meas tran d2c2 find v(d2) at=10.530e-9
meas tran d1c2 find v(d1) at=10.530e-9
meas tran d0c2 find v(d0) at=10.530e-9
let code = 8 * (d3c2 gt half) + 4 * (d2c2 gt half) + 2 * (d1c2 gt half) + (d0c2 gt half)
let ok = code eq 7
let errors = errors + 1 - ok
echo "cycle 2: Gray 4 valid, captured $&code, expected 7, match $&ok"
meas tran d3c3 find v(d3) at=14.530e-9
meas tran d2c3 find v(d2) at=14.530e-9
meas tran d1c3 find v(d1) at=14.530e-9
meas tran d0c3 find v(d0) at=14.530e-9
let code = 8 * (d3c3 gt half) + 4 * (d2c3 gt half) + 2 * (d1c3 gt half) + (d0c3 gt half)
let ok = code eq 6
let errors = errors + 1 - ok
echo "cycle 3: Gray 5 valid, captured $&code, expected 6, match $&ok"
meas tran d3c4 find v(d3) at=18.530e-9
meas tran d2c4 find v(d2) at=18.530e-9
meas tran d1c4 find v(d1) at=18.530e-9
meas tran d0c4 find v(d0) at=18.530e-9
let code = 8 * (d3c4 gt half) + 4 * (d2c4 gt half) + 2 * (d1c4 gt half) + (d0c4 gt half)
let ok = code eq 6
let errors = errors + 1 - ok
echo "cycle 4: Gray 7 empty, captured $&code, expected 6, match $&ok"
meas tran d3c5 find v(d3) at=22.530e-9
meas tran d2c5 find v(d2) at=22.530e-9
meas tran d1c5 find v(d1) at=22.530e-9
meas tran d0c5 find v(d0) at=22.530e-9
let code = 8 * (d3c5 gt half) + 4 * (d2c5 gt half) + 2 * (d1c5 gt half) + (d0c5 gt half)
let ok = code eq 8
let errors = errors + 1 - ok
echo "cycle 5: Gray 12 valid, captured $&code, expected 8, match $&ok"
meas tran d3c6 find v(d3) at=26.530e-9
meas tran d2c6 find v(d2) at=26.530e-9
meas tran d1c6 find v(d1) at=26.530e-9
meas tran d0c6 find v(d0) at=26.530e-9
let code = 8 * (d3c6 gt half) + 4 * (d2c6 gt half) + 2 * (d1c6 gt half) + (d0c6 gt half)
let ok = code eq 15
let errors = errors + 1 - ok
echo "cycle 6: Gray 8 valid, captured $&code, expected 15, match $&ok"
meas tran d3c7 find v(d3) at=30.530e-9
meas tran d2c7 find v(d2) at=30.530e-9
meas tran d1c7 find v(d1) at=30.530e-9
meas tran d0c7 find v(d0) at=30.530e-9
let code = 8 * (d3c7 gt half) + 4 * (d2c7 gt half) + 2 * (d1c7 gt half) + (d0c7 gt half)
let ok = code eq 15
let errors = errors + 1 - ok
echo "cycle 7: Gray 0 empty, captured $&code, expected 15, match $&ok"
meas tran d3c8 find v(d3) at=34.530e-9
meas tran d2c8 find v(d2) at=34.530e-9
meas tran d1c8 find v(d1) at=34.530e-9
meas tran d0c8 find v(d0) at=34.530e-9
let code = 8 * (d3c8 gt half) + 4 * (d2c8 gt half) + 2 * (d1c8 gt half) + (d0c8 gt half)
let ok = code eq 0
let errors = errors + 1 - ok
echo "cycle 8: Gray 0 valid, captured $&code, expected 0, match $&ok"
meas tran d3c9 find v(d3) at=38.530e-9
meas tran d2c9 find v(d2) at=38.530e-9
meas tran d1c9 find v(d1) at=38.530e-9
meas tran d0c9 find v(d0) at=38.530e-9
let code = 8 * (d3c9 gt half) + 4 * (d2c9 gt half) + 2 * (d1c9 gt half) + (d0c9 gt half)
let ok = code eq 12
let errors = errors + 1 - ok
echo "cycle 9: Gray 10 valid, captured $&code, expected 12, match $&ok"
meas tran d3c10 find v(d3) at=42.530e-9
meas tran d2c10 find v(d2) at=42.530e-9
meas tran d1c10 find v(d1) at=42.530e-9
meas tran d0c10 find v(d0) at=42.530e-9
let code = 8 * (d3c10 gt half) + 4 * (d2c10 gt half) + 2 * (d1c10 gt half) + (d0c10 gt half)
let ok = code eq 3
let errors = errors + 1 - ok
echo "cycle 10: Gray 2 valid, captured $&code, expected 3, match $&ok"
meas tran d3c11 find v(d3) at=46.530e-9
meas tran d2c11 find v(d2) at=46.530e-9
meas tran d1c11 find v(d1) at=46.530e-9
meas tran d0c11 find v(d0) at=46.530e-9
let code = 8 * (d3c11 gt half) + 4 * (d2c11 gt half) + 2 * (d1c11 gt half) + (d0c11 gt half)
let ok = code eq 3
let errors = errors + 1 - ok
echo "cycle 11: Gray 2 empty, captured $&code, expected 3, match $&ok"
meas tran d3c12 find v(d3) at=50.530e-9
meas tran d2c12 find v(d2) at=50.530e-9
meas tran d1c12 find v(d1) at=50.530e-9
meas tran d0c12 find v(d0) at=50.530e-9
let code = 8 * (d3c12 gt half) + 4 * (d2c12 gt half) + 2 * (d1c12 gt half) + (d0c12 gt half)
let ok = code eq 14
let errors = errors + 1 - ok
echo "cycle 12: Gray 9 valid, captured $&code, expected 14, match $&ok"
meas tran d3c13 find v(d3) at=54.530e-9
meas tran d2c13 find v(d2) at=54.530e-9
meas tran d1c13 find v(d1) at=54.530e-9
meas tran d0c13 find v(d0) at=54.530e-9
let code = 8 * (d3c13 gt half) + 4 * (d2c13 gt half) + 2 * (d1c13 gt half) + (d0c13 gt half)
let ok = code eq 14
let errors = errors + 1 - ok
echo "cycle 13: Gray 15 empty, captured $&code, expected 14, match $&ok"
meas tran d3c14 find v(d3) at=58.530e-9
meas tran d2c14 find v(d2) at=58.530e-9
meas tran d1c14 find v(d1) at=58.530e-9
meas tran d0c14 find v(d0) at=58.530e-9
let code = 8 * (d3c14 gt half) + 4 * (d2c14 gt half) + 2 * (d1c14 gt half) + (d0c14 gt half)
let ok = code eq 9
let errors = errors + 1 - ok
echo "cycle 14: Gray 13 valid, captured $&code, expected 9, match $&ok"
meas tran d3c15 find v(d3) at=62.530e-9
meas tran d2c15 find v(d2) at=62.530e-9
meas tran d1c15 find v(d1) at=62.530e-9
meas tran d0c15 find v(d0) at=62.530e-9
let code = 8 * (d3c15 gt half) + 4 * (d2c15 gt half) + 2 * (d1c15 gt half) + (d0c15 gt half)
let ok = code eq 13
let errors = errors + 1 - ok
echo "cycle 15: Gray 11 valid, captured $&code, expected 13, match $&ok"
meas tran iavg avg i(vreg) from=8e-9 to=64.0e-9
let power_uw = -iavg * v(vdd)[0] * 1e6
echo "output_register_power_uw = $&power_uw"
meas tran tg3 when v(g3)=$&half rise=1 from=24e-9
meas tran tn0 when v(xreg.n0)=$&half rise=1 from=24e-9
meas tran tclk when v(ock)=$&half rise=1 from=24e-9
meas tran tcq when v(d0)=$&half rise=1 from=24e-9
let decode_ps = (tn0 - tg3) * 1e12
let slack_ps = (tclk - tn0) * 1e12
let clk_to_q_ps = (tcq - tclk) * 1e12
echo "decode_delay_ps = $&decode_ps (G3 to the input of flop 0 through two XORs and a mux)"
echo "setup_window_ps = $&slack_ps (flop 0 input settled to OCK rising)"
echo "clock_to_d0_ps = $&clk_to_q_ps"
echo "output_register_errors = $&errors"
.endc
.end
