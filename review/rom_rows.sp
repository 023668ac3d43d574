* ROM row readout
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/rom.sp

vdd vdd 0 {vdd}
vrom vdd_rom 0 {vdd}

* precharge ends at 1.05 ns and returns at 2.9 ns of every cycle
vpre pre_in 0 pulse(0 {vdd} 0.98n 50p 50p 1.85n 4.0n)
xpre1 pre_mid pre_in vdd 0 sg13g2_inv_2
xpre2 pre_b pre_mid vdd 0 sg13g2_inv_4
cwire_pre pre_b 0 15f $ wire load, precharge line

* latch outputs, inverted ideal drive through a stdcell inverter
* each active row rises 0.2 ns after precharge ends, like a resolved latch
vwr0 wr0_in 0 pwl(0 {vdd} 1.250n {vdd} 1.300n 0 2.900n 0 2.950n {vdd} 69.250n {vdd} 69.300n 0 70.900n 0 70.950n {vdd})
xwr0 wr0 wr0_in vdd 0 sg13g2_inv_1
vwl1 wl1_in 0 pwl(0 {vdd} 5.250n {vdd} 5.300n 0 6.900n 0 6.950n {vdd} 69.250n {vdd} 69.300n 0 70.900n 0 70.950n {vdd})
xwl1 wl1 wl1_in vdd 0 sg13g2_inv_1
vwr1 wr1_in 0 pwl(0 {vdd} 5.250n {vdd} 5.300n 0 6.900n 0 6.950n {vdd} 69.250n {vdd} 69.300n 0 70.900n 0 70.950n {vdd})
xwr1 wr1 wr1_in vdd 0 sg13g2_inv_1
vwl2 wl2_in 0 pwl(0 {vdd} 9.250n {vdd} 9.300n 0 10.900n 0 10.950n {vdd})
xwl2 wl2 wl2_in vdd 0 sg13g2_inv_1
vwr2 wr2_in 0 pwl(0 {vdd} 9.250n {vdd} 9.300n 0 10.900n 0 10.950n {vdd})
xwr2 wr2 wr2_in vdd 0 sg13g2_inv_1
vwl3 wl3_in 0 pwl(0 {vdd} 13.250n {vdd} 13.300n 0 14.900n 0 14.950n {vdd})
xwl3 wl3 wl3_in vdd 0 sg13g2_inv_1
vwr3 wr3_in 0 pwl(0 {vdd} 13.250n {vdd} 13.300n 0 14.900n 0 14.950n {vdd})
xwr3 wr3 wr3_in vdd 0 sg13g2_inv_1
vwl4 wl4_in 0 pwl(0 {vdd} 17.250n {vdd} 17.300n 0 18.900n 0 18.950n {vdd})
xwl4 wl4 wl4_in vdd 0 sg13g2_inv_1
vwr4 wr4_in 0 pwl(0 {vdd} 17.250n {vdd} 17.300n 0 18.900n 0 18.950n {vdd})
xwr4 wr4 wr4_in vdd 0 sg13g2_inv_1
vwl5 wl5_in 0 pwl(0 {vdd} 21.250n {vdd} 21.300n 0 22.900n 0 22.950n {vdd})
xwl5 wl5 wl5_in vdd 0 sg13g2_inv_1
vwr5 wr5_in 0 pwl(0 {vdd} 21.250n {vdd} 21.300n 0 22.900n 0 22.950n {vdd})
xwr5 wr5 wr5_in vdd 0 sg13g2_inv_1
vwl6 wl6_in 0 pwl(0 {vdd} 25.250n {vdd} 25.300n 0 26.900n 0 26.950n {vdd})
xwl6 wl6 wl6_in vdd 0 sg13g2_inv_1
vwr6 wr6_in 0 pwl(0 {vdd} 25.250n {vdd} 25.300n 0 26.900n 0 26.950n {vdd})
xwr6 wr6 wr6_in vdd 0 sg13g2_inv_1
vwl7 wl7_in 0 pwl(0 {vdd} 29.250n {vdd} 29.300n 0 30.900n 0 30.950n {vdd} 65.250n {vdd} 65.300n 0 66.900n 0 66.950n {vdd})
xwl7 wl7 wl7_in vdd 0 sg13g2_inv_1
vwr7 wr7_in 0 pwl(0 {vdd} 29.250n {vdd} 29.300n 0 30.900n 0 30.950n {vdd} 65.250n {vdd} 65.300n 0 66.900n 0 66.950n {vdd})
xwr7 wr7 wr7_in vdd 0 sg13g2_inv_1
vwl8 wl8_in 0 pwl(0 {vdd} 33.250n {vdd} 33.300n 0 34.900n 0 34.950n {vdd} 65.250n {vdd} 65.300n 0 66.900n 0 66.950n {vdd})
xwl8 wl8 wl8_in vdd 0 sg13g2_inv_1
vwr8 wr8_in 0 pwl(0 {vdd} 33.250n {vdd} 33.300n 0 34.900n 0 34.950n {vdd} 65.250n {vdd} 65.300n 0 66.900n 0 66.950n {vdd})
xwr8 wr8 wr8_in vdd 0 sg13g2_inv_1
vwl9 wl9_in 0 pwl(0 {vdd} 37.250n {vdd} 37.300n 0 38.900n 0 38.950n {vdd})
xwl9 wl9 wl9_in vdd 0 sg13g2_inv_1
vwr9 wr9_in 0 pwl(0 {vdd} 37.250n {vdd} 37.300n 0 38.900n 0 38.950n {vdd})
xwr9 wr9 wr9_in vdd 0 sg13g2_inv_1
vwl10 wl10_in 0 pwl(0 {vdd} 41.250n {vdd} 41.300n 0 42.900n 0 42.950n {vdd})
xwl10 wl10 wl10_in vdd 0 sg13g2_inv_1
vwr10 wr10_in 0 pwl(0 {vdd} 41.250n {vdd} 41.300n 0 42.900n 0 42.950n {vdd})
xwr10 wr10 wr10_in vdd 0 sg13g2_inv_1
vwl11 wl11_in 0 pwl(0 {vdd} 45.250n {vdd} 45.300n 0 46.900n 0 46.950n {vdd})
xwl11 wl11 wl11_in vdd 0 sg13g2_inv_1
vwr11 wr11_in 0 pwl(0 {vdd} 45.250n {vdd} 45.300n 0 46.900n 0 46.950n {vdd})
xwr11 wr11 wr11_in vdd 0 sg13g2_inv_1
vwl12 wl12_in 0 pwl(0 {vdd} 49.250n {vdd} 49.300n 0 50.900n 0 50.950n {vdd})
xwl12 wl12 wl12_in vdd 0 sg13g2_inv_1
vwr12 wr12_in 0 pwl(0 {vdd} 49.250n {vdd} 49.300n 0 50.900n 0 50.950n {vdd})
xwr12 wr12 wr12_in vdd 0 sg13g2_inv_1
vwl13 wl13_in 0 pwl(0 {vdd} 53.250n {vdd} 53.300n 0 54.900n 0 54.950n {vdd})
xwl13 wl13 wl13_in vdd 0 sg13g2_inv_1
vwr13 wr13_in 0 pwl(0 {vdd} 53.250n {vdd} 53.300n 0 54.900n 0 54.950n {vdd})
xwr13 wr13 wr13_in vdd 0 sg13g2_inv_1
vwl14 wl14_in 0 pwl(0 {vdd} 57.250n {vdd} 57.300n 0 58.900n 0 58.950n {vdd} 73.250n {vdd} 73.300n 0 74.900n 0 74.950n {vdd})
xwl14 wl14 wl14_in vdd 0 sg13g2_inv_1
vwr14 wr14_in 0 pwl(0 {vdd} 57.250n {vdd} 57.300n 0 58.900n 0 58.950n {vdd} 73.250n {vdd} 73.300n 0 74.900n 0 74.950n {vdd})
xwr14 wr14 wr14_in vdd 0 sg13g2_inv_1
vwl15 wl15_in 0 pwl(0 {vdd} 61.250n {vdd} 61.300n 0 62.900n 0 62.950n {vdd} 73.250n {vdd} 73.300n 0 74.900n 0 74.950n {vdd})
xwl15 wl15 wl15_in vdd 0 sg13g2_inv_1

xrom vdd_rom 0 pre_b vdd wr0 wl1 wr1 wl2 wr2 wl3 wr3 wl4 wr4 wl5 wr5 wl6 wr6 wl7 wr7 wl8 wr8 wl9 wr9 wl10 wr10 wl11 wr11 wl12 wr12 wl13 wr13 wl14 wr14 wl15 vdd g3 g2 g1 g0 v rom

* output register inputs and wire
cload_g3 g3 0 10f
cload_g2 g2 0 10f
cload_g1 g1 0 10f
cload_g0 g0 0 10f
cload_v v 0 10f

.save v(vdd) v(pre_b) v(g3) v(g2) v(g1) v(g0) v(v) i(vrom)
.save v(wr0) v(wl1) v(wr1) v(wl2) v(wr2) v(wl3) v(wr3) v(wl4) v(wr4) v(wl5) v(wr5) v(wl6) v(wr6) v(wl7) v(wr7) v(wl8) v(wr8) v(wl9) v(wr9) v(wl10) v(wr10) v(wl11) v(wr11) v(wl12) v(wr12) v(wl13) v(wr13) v(wl14) v(wr14) v(wl15)
.tran 5p 80.0n 0 20p

.control
run
let half = v(vdd)[0] / 2
let errors = 0
* case 0
meas tran pg30 find v(g3) at=0.900e-9
meas tran rg30 find v(g3) at=2.800e-9
meas tran pg20 find v(g2) at=0.900e-9
meas tran rg20 find v(g2) at=2.800e-9
meas tran pg10 find v(g1) at=0.900e-9
meas tran rg10 find v(g1) at=2.800e-9
meas tran pg00 find v(g0) at=0.900e-9
meas tran rg00 find v(g0) at=2.800e-9
meas tran pv0 find v(v) at=0.900e-9
meas tran rv0 find v(v) at=2.800e-9
meas tran tin0 when v(wr0)=$&half rise=1 from=1.000e-9
meas tran tv0 when v(v)=$&half rise=1 from=1.000e-9
let dly = 0
let dly = (tv0 - tin0) * 1e12 * ((tv0 - tin0) * 1e12 gt dly) + dly * ((tv0 - tin0) * 1e12 le dly)
let word = 8 * (rg30 gt half) + 4 * (rg20 gt half) + 2 * (rg10 gt half) + (rg00 gt half)
let valid = rv0 gt half
let pre = (pg30 gt half) + (pg20 gt half) + (pg10 gt half) + (pg00 gt half) + (pv0 gt half)
let bad = (word ne 0) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 0: Gray word $&word valid $&valid (expected 0 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 1
meas tran pg31 find v(g3) at=4.900e-9
meas tran rg31 find v(g3) at=6.800e-9
meas tran pg21 find v(g2) at=4.900e-9
meas tran rg21 find v(g2) at=6.800e-9
meas tran pg11 find v(g1) at=4.900e-9
meas tran rg11 find v(g1) at=6.800e-9
meas tran pg01 find v(g0) at=4.900e-9
meas tran rg01 find v(g0) at=6.800e-9
meas tran pv1 find v(v) at=4.900e-9
meas tran rv1 find v(v) at=6.800e-9
meas tran tin1 when v(wr1)=$&half rise=1 from=5.000e-9
meas tran tg01 when v(g0)=$&half rise=1 from=5.000e-9
meas tran tv1 when v(v)=$&half rise=1 from=5.000e-9
let dly = 0
let dly = (tg01 - tin1) * 1e12 * ((tg01 - tin1) * 1e12 gt dly) + dly * ((tg01 - tin1) * 1e12 le dly)
let dly = (tv1 - tin1) * 1e12 * ((tv1 - tin1) * 1e12 gt dly) + dly * ((tv1 - tin1) * 1e12 le dly)
let word = 8 * (rg31 gt half) + 4 * (rg21 gt half) + 2 * (rg11 gt half) + (rg01 gt half)
let valid = rv1 gt half
let pre = (pg31 gt half) + (pg21 gt half) + (pg11 gt half) + (pg01 gt half) + (pv1 gt half)
let bad = (word ne 1) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 1: Gray word $&word valid $&valid (expected 1 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 2
meas tran pg32 find v(g3) at=8.900e-9
meas tran rg32 find v(g3) at=10.800e-9
meas tran pg22 find v(g2) at=8.900e-9
meas tran rg22 find v(g2) at=10.800e-9
meas tran pg12 find v(g1) at=8.900e-9
meas tran rg12 find v(g1) at=10.800e-9
meas tran pg02 find v(g0) at=8.900e-9
meas tran rg02 find v(g0) at=10.800e-9
meas tran pv2 find v(v) at=8.900e-9
meas tran rv2 find v(v) at=10.800e-9
meas tran tin2 when v(wr2)=$&half rise=1 from=9.000e-9
meas tran tg12 when v(g1)=$&half rise=1 from=9.000e-9
meas tran tg02 when v(g0)=$&half rise=1 from=9.000e-9
meas tran tv2 when v(v)=$&half rise=1 from=9.000e-9
let dly = 0
let dly = (tg12 - tin2) * 1e12 * ((tg12 - tin2) * 1e12 gt dly) + dly * ((tg12 - tin2) * 1e12 le dly)
let dly = (tg02 - tin2) * 1e12 * ((tg02 - tin2) * 1e12 gt dly) + dly * ((tg02 - tin2) * 1e12 le dly)
let dly = (tv2 - tin2) * 1e12 * ((tv2 - tin2) * 1e12 gt dly) + dly * ((tv2 - tin2) * 1e12 le dly)
let word = 8 * (rg32 gt half) + 4 * (rg22 gt half) + 2 * (rg12 gt half) + (rg02 gt half)
let valid = rv2 gt half
let pre = (pg32 gt half) + (pg22 gt half) + (pg12 gt half) + (pg02 gt half) + (pv2 gt half)
let bad = (word ne 3) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 2: Gray word $&word valid $&valid (expected 3 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 3
meas tran pg33 find v(g3) at=12.900e-9
meas tran rg33 find v(g3) at=14.800e-9
meas tran pg23 find v(g2) at=12.900e-9
meas tran rg23 find v(g2) at=14.800e-9
meas tran pg13 find v(g1) at=12.900e-9
meas tran rg13 find v(g1) at=14.800e-9
meas tran pg03 find v(g0) at=12.900e-9
meas tran rg03 find v(g0) at=14.800e-9
meas tran pv3 find v(v) at=12.900e-9
meas tran rv3 find v(v) at=14.800e-9
meas tran tin3 when v(wr3)=$&half rise=1 from=13.000e-9
meas tran tg13 when v(g1)=$&half rise=1 from=13.000e-9
meas tran tv3 when v(v)=$&half rise=1 from=13.000e-9
let dly = 0
let dly = (tg13 - tin3) * 1e12 * ((tg13 - tin3) * 1e12 gt dly) + dly * ((tg13 - tin3) * 1e12 le dly)
let dly = (tv3 - tin3) * 1e12 * ((tv3 - tin3) * 1e12 gt dly) + dly * ((tv3 - tin3) * 1e12 le dly)
let word = 8 * (rg33 gt half) + 4 * (rg23 gt half) + 2 * (rg13 gt half) + (rg03 gt half)
let valid = rv3 gt half
let pre = (pg33 gt half) + (pg23 gt half) + (pg13 gt half) + (pg03 gt half) + (pv3 gt half)
let bad = (word ne 2) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 3: Gray word $&word valid $&valid (expected 2 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 4
meas tran pg34 find v(g3) at=16.900e-9
meas tran rg34 find v(g3) at=18.800e-9
meas tran pg24 find v(g2) at=16.900e-9
meas tran rg24 find v(g2) at=18.800e-9
meas tran pg14 find v(g1) at=16.900e-9
meas tran rg14 find v(g1) at=18.800e-9
meas tran pg04 find v(g0) at=16.900e-9
meas tran rg04 find v(g0) at=18.800e-9
meas tran pv4 find v(v) at=16.900e-9
meas tran rv4 find v(v) at=18.800e-9
meas tran tin4 when v(wr4)=$&half rise=1 from=17.000e-9
meas tran tg24 when v(g2)=$&half rise=1 from=17.000e-9
meas tran tg14 when v(g1)=$&half rise=1 from=17.000e-9
meas tran tv4 when v(v)=$&half rise=1 from=17.000e-9
let dly = 0
let dly = (tg24 - tin4) * 1e12 * ((tg24 - tin4) * 1e12 gt dly) + dly * ((tg24 - tin4) * 1e12 le dly)
let dly = (tg14 - tin4) * 1e12 * ((tg14 - tin4) * 1e12 gt dly) + dly * ((tg14 - tin4) * 1e12 le dly)
let dly = (tv4 - tin4) * 1e12 * ((tv4 - tin4) * 1e12 gt dly) + dly * ((tv4 - tin4) * 1e12 le dly)
let word = 8 * (rg34 gt half) + 4 * (rg24 gt half) + 2 * (rg14 gt half) + (rg04 gt half)
let valid = rv4 gt half
let pre = (pg34 gt half) + (pg24 gt half) + (pg14 gt half) + (pg04 gt half) + (pv4 gt half)
let bad = (word ne 6) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 4: Gray word $&word valid $&valid (expected 6 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 5
meas tran pg35 find v(g3) at=20.900e-9
meas tran rg35 find v(g3) at=22.800e-9
meas tran pg25 find v(g2) at=20.900e-9
meas tran rg25 find v(g2) at=22.800e-9
meas tran pg15 find v(g1) at=20.900e-9
meas tran rg15 find v(g1) at=22.800e-9
meas tran pg05 find v(g0) at=20.900e-9
meas tran rg05 find v(g0) at=22.800e-9
meas tran pv5 find v(v) at=20.900e-9
meas tran rv5 find v(v) at=22.800e-9
meas tran tin5 when v(wr5)=$&half rise=1 from=21.000e-9
meas tran tg25 when v(g2)=$&half rise=1 from=21.000e-9
meas tran tg15 when v(g1)=$&half rise=1 from=21.000e-9
meas tran tg05 when v(g0)=$&half rise=1 from=21.000e-9
meas tran tv5 when v(v)=$&half rise=1 from=21.000e-9
let dly = 0
let dly = (tg25 - tin5) * 1e12 * ((tg25 - tin5) * 1e12 gt dly) + dly * ((tg25 - tin5) * 1e12 le dly)
let dly = (tg15 - tin5) * 1e12 * ((tg15 - tin5) * 1e12 gt dly) + dly * ((tg15 - tin5) * 1e12 le dly)
let dly = (tg05 - tin5) * 1e12 * ((tg05 - tin5) * 1e12 gt dly) + dly * ((tg05 - tin5) * 1e12 le dly)
let dly = (tv5 - tin5) * 1e12 * ((tv5 - tin5) * 1e12 gt dly) + dly * ((tv5 - tin5) * 1e12 le dly)
let word = 8 * (rg35 gt half) + 4 * (rg25 gt half) + 2 * (rg15 gt half) + (rg05 gt half)
let valid = rv5 gt half
let pre = (pg35 gt half) + (pg25 gt half) + (pg15 gt half) + (pg05 gt half) + (pv5 gt half)
let bad = (word ne 7) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 5: Gray word $&word valid $&valid (expected 7 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 6
meas tran pg36 find v(g3) at=24.900e-9
meas tran rg36 find v(g3) at=26.800e-9
meas tran pg26 find v(g2) at=24.900e-9
meas tran rg26 find v(g2) at=26.800e-9
meas tran pg16 find v(g1) at=24.900e-9
meas tran rg16 find v(g1) at=26.800e-9
meas tran pg06 find v(g0) at=24.900e-9
meas tran rg06 find v(g0) at=26.800e-9
meas tran pv6 find v(v) at=24.900e-9
meas tran rv6 find v(v) at=26.800e-9
meas tran tin6 when v(wr6)=$&half rise=1 from=25.000e-9
meas tran tg26 when v(g2)=$&half rise=1 from=25.000e-9
meas tran tg06 when v(g0)=$&half rise=1 from=25.000e-9
meas tran tv6 when v(v)=$&half rise=1 from=25.000e-9
let dly = 0
let dly = (tg26 - tin6) * 1e12 * ((tg26 - tin6) * 1e12 gt dly) + dly * ((tg26 - tin6) * 1e12 le dly)
let dly = (tg06 - tin6) * 1e12 * ((tg06 - tin6) * 1e12 gt dly) + dly * ((tg06 - tin6) * 1e12 le dly)
let dly = (tv6 - tin6) * 1e12 * ((tv6 - tin6) * 1e12 gt dly) + dly * ((tv6 - tin6) * 1e12 le dly)
let word = 8 * (rg36 gt half) + 4 * (rg26 gt half) + 2 * (rg16 gt half) + (rg06 gt half)
let valid = rv6 gt half
let pre = (pg36 gt half) + (pg26 gt half) + (pg16 gt half) + (pg06 gt half) + (pv6 gt half)
let bad = (word ne 5) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 6: Gray word $&word valid $&valid (expected 5 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 7
meas tran pg37 find v(g3) at=28.900e-9
meas tran rg37 find v(g3) at=30.800e-9
meas tran pg27 find v(g2) at=28.900e-9
meas tran rg27 find v(g2) at=30.800e-9
meas tran pg17 find v(g1) at=28.900e-9
meas tran rg17 find v(g1) at=30.800e-9
meas tran pg07 find v(g0) at=28.900e-9
meas tran rg07 find v(g0) at=30.800e-9
meas tran pv7 find v(v) at=28.900e-9
meas tran rv7 find v(v) at=30.800e-9
meas tran tin7 when v(wr7)=$&half rise=1 from=29.000e-9
meas tran tg27 when v(g2)=$&half rise=1 from=29.000e-9
meas tran tv7 when v(v)=$&half rise=1 from=29.000e-9
let dly = 0
let dly = (tg27 - tin7) * 1e12 * ((tg27 - tin7) * 1e12 gt dly) + dly * ((tg27 - tin7) * 1e12 le dly)
let dly = (tv7 - tin7) * 1e12 * ((tv7 - tin7) * 1e12 gt dly) + dly * ((tv7 - tin7) * 1e12 le dly)
let word = 8 * (rg37 gt half) + 4 * (rg27 gt half) + 2 * (rg17 gt half) + (rg07 gt half)
let valid = rv7 gt half
let pre = (pg37 gt half) + (pg27 gt half) + (pg17 gt half) + (pg07 gt half) + (pv7 gt half)
let bad = (word ne 4) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 7: Gray word $&word valid $&valid (expected 4 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 8
meas tran pg38 find v(g3) at=32.900e-9
meas tran rg38 find v(g3) at=34.800e-9
meas tran pg28 find v(g2) at=32.900e-9
meas tran rg28 find v(g2) at=34.800e-9
meas tran pg18 find v(g1) at=32.900e-9
meas tran rg18 find v(g1) at=34.800e-9
meas tran pg08 find v(g0) at=32.900e-9
meas tran rg08 find v(g0) at=34.800e-9
meas tran pv8 find v(v) at=32.900e-9
meas tran rv8 find v(v) at=34.800e-9
meas tran tin8 when v(wr8)=$&half rise=1 from=33.000e-9
meas tran tg38 when v(g3)=$&half rise=1 from=33.000e-9
meas tran tg28 when v(g2)=$&half rise=1 from=33.000e-9
meas tran tv8 when v(v)=$&half rise=1 from=33.000e-9
let dly = 0
let dly = (tg38 - tin8) * 1e12 * ((tg38 - tin8) * 1e12 gt dly) + dly * ((tg38 - tin8) * 1e12 le dly)
let dly = (tg28 - tin8) * 1e12 * ((tg28 - tin8) * 1e12 gt dly) + dly * ((tg28 - tin8) * 1e12 le dly)
let dly = (tv8 - tin8) * 1e12 * ((tv8 - tin8) * 1e12 gt dly) + dly * ((tv8 - tin8) * 1e12 le dly)
let word = 8 * (rg38 gt half) + 4 * (rg28 gt half) + 2 * (rg18 gt half) + (rg08 gt half)
let valid = rv8 gt half
let pre = (pg38 gt half) + (pg28 gt half) + (pg18 gt half) + (pg08 gt half) + (pv8 gt half)
let bad = (word ne 12) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 8: Gray word $&word valid $&valid (expected 12 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 9
meas tran pg39 find v(g3) at=36.900e-9
meas tran rg39 find v(g3) at=38.800e-9
meas tran pg29 find v(g2) at=36.900e-9
meas tran rg29 find v(g2) at=38.800e-9
meas tran pg19 find v(g1) at=36.900e-9
meas tran rg19 find v(g1) at=38.800e-9
meas tran pg09 find v(g0) at=36.900e-9
meas tran rg09 find v(g0) at=38.800e-9
meas tran pv9 find v(v) at=36.900e-9
meas tran rv9 find v(v) at=38.800e-9
meas tran tin9 when v(wr9)=$&half rise=1 from=37.000e-9
meas tran tg39 when v(g3)=$&half rise=1 from=37.000e-9
meas tran tg29 when v(g2)=$&half rise=1 from=37.000e-9
meas tran tg09 when v(g0)=$&half rise=1 from=37.000e-9
meas tran tv9 when v(v)=$&half rise=1 from=37.000e-9
let dly = 0
let dly = (tg39 - tin9) * 1e12 * ((tg39 - tin9) * 1e12 gt dly) + dly * ((tg39 - tin9) * 1e12 le dly)
let dly = (tg29 - tin9) * 1e12 * ((tg29 - tin9) * 1e12 gt dly) + dly * ((tg29 - tin9) * 1e12 le dly)
let dly = (tg09 - tin9) * 1e12 * ((tg09 - tin9) * 1e12 gt dly) + dly * ((tg09 - tin9) * 1e12 le dly)
let dly = (tv9 - tin9) * 1e12 * ((tv9 - tin9) * 1e12 gt dly) + dly * ((tv9 - tin9) * 1e12 le dly)
let word = 8 * (rg39 gt half) + 4 * (rg29 gt half) + 2 * (rg19 gt half) + (rg09 gt half)
let valid = rv9 gt half
let pre = (pg39 gt half) + (pg29 gt half) + (pg19 gt half) + (pg09 gt half) + (pv9 gt half)
let bad = (word ne 13) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 9: Gray word $&word valid $&valid (expected 13 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 10
meas tran pg310 find v(g3) at=40.900e-9
meas tran rg310 find v(g3) at=42.800e-9
meas tran pg210 find v(g2) at=40.900e-9
meas tran rg210 find v(g2) at=42.800e-9
meas tran pg110 find v(g1) at=40.900e-9
meas tran rg110 find v(g1) at=42.800e-9
meas tran pg010 find v(g0) at=40.900e-9
meas tran rg010 find v(g0) at=42.800e-9
meas tran pv10 find v(v) at=40.900e-9
meas tran rv10 find v(v) at=42.800e-9
meas tran tin10 when v(wr10)=$&half rise=1 from=41.000e-9
meas tran tg310 when v(g3)=$&half rise=1 from=41.000e-9
meas tran tg210 when v(g2)=$&half rise=1 from=41.000e-9
meas tran tg110 when v(g1)=$&half rise=1 from=41.000e-9
meas tran tg010 when v(g0)=$&half rise=1 from=41.000e-9
meas tran tv10 when v(v)=$&half rise=1 from=41.000e-9
let dly = 0
let dly = (tg310 - tin10) * 1e12 * ((tg310 - tin10) * 1e12 gt dly) + dly * ((tg310 - tin10) * 1e12 le dly)
let dly = (tg210 - tin10) * 1e12 * ((tg210 - tin10) * 1e12 gt dly) + dly * ((tg210 - tin10) * 1e12 le dly)
let dly = (tg110 - tin10) * 1e12 * ((tg110 - tin10) * 1e12 gt dly) + dly * ((tg110 - tin10) * 1e12 le dly)
let dly = (tg010 - tin10) * 1e12 * ((tg010 - tin10) * 1e12 gt dly) + dly * ((tg010 - tin10) * 1e12 le dly)
let dly = (tv10 - tin10) * 1e12 * ((tv10 - tin10) * 1e12 gt dly) + dly * ((tv10 - tin10) * 1e12 le dly)
let word = 8 * (rg310 gt half) + 4 * (rg210 gt half) + 2 * (rg110 gt half) + (rg010 gt half)
let valid = rv10 gt half
let pre = (pg310 gt half) + (pg210 gt half) + (pg110 gt half) + (pg010 gt half) + (pv10 gt half)
let bad = (word ne 15) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 10: Gray word $&word valid $&valid (expected 15 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 11
meas tran pg311 find v(g3) at=44.900e-9
meas tran rg311 find v(g3) at=46.800e-9
meas tran pg211 find v(g2) at=44.900e-9
meas tran rg211 find v(g2) at=46.800e-9
meas tran pg111 find v(g1) at=44.900e-9
meas tran rg111 find v(g1) at=46.800e-9
meas tran pg011 find v(g0) at=44.900e-9
meas tran rg011 find v(g0) at=46.800e-9
meas tran pv11 find v(v) at=44.900e-9
meas tran rv11 find v(v) at=46.800e-9
meas tran tin11 when v(wr11)=$&half rise=1 from=45.000e-9
meas tran tg311 when v(g3)=$&half rise=1 from=45.000e-9
meas tran tg211 when v(g2)=$&half rise=1 from=45.000e-9
meas tran tg111 when v(g1)=$&half rise=1 from=45.000e-9
meas tran tv11 when v(v)=$&half rise=1 from=45.000e-9
let dly = 0
let dly = (tg311 - tin11) * 1e12 * ((tg311 - tin11) * 1e12 gt dly) + dly * ((tg311 - tin11) * 1e12 le dly)
let dly = (tg211 - tin11) * 1e12 * ((tg211 - tin11) * 1e12 gt dly) + dly * ((tg211 - tin11) * 1e12 le dly)
let dly = (tg111 - tin11) * 1e12 * ((tg111 - tin11) * 1e12 gt dly) + dly * ((tg111 - tin11) * 1e12 le dly)
let dly = (tv11 - tin11) * 1e12 * ((tv11 - tin11) * 1e12 gt dly) + dly * ((tv11 - tin11) * 1e12 le dly)
let word = 8 * (rg311 gt half) + 4 * (rg211 gt half) + 2 * (rg111 gt half) + (rg011 gt half)
let valid = rv11 gt half
let pre = (pg311 gt half) + (pg211 gt half) + (pg111 gt half) + (pg011 gt half) + (pv11 gt half)
let bad = (word ne 14) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 11: Gray word $&word valid $&valid (expected 14 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 12
meas tran pg312 find v(g3) at=48.900e-9
meas tran rg312 find v(g3) at=50.800e-9
meas tran pg212 find v(g2) at=48.900e-9
meas tran rg212 find v(g2) at=50.800e-9
meas tran pg112 find v(g1) at=48.900e-9
meas tran rg112 find v(g1) at=50.800e-9
meas tran pg012 find v(g0) at=48.900e-9
meas tran rg012 find v(g0) at=50.800e-9
meas tran pv12 find v(v) at=48.900e-9
meas tran rv12 find v(v) at=50.800e-9
meas tran tin12 when v(wr12)=$&half rise=1 from=49.000e-9
meas tran tg312 when v(g3)=$&half rise=1 from=49.000e-9
meas tran tg112 when v(g1)=$&half rise=1 from=49.000e-9
meas tran tv12 when v(v)=$&half rise=1 from=49.000e-9
let dly = 0
let dly = (tg312 - tin12) * 1e12 * ((tg312 - tin12) * 1e12 gt dly) + dly * ((tg312 - tin12) * 1e12 le dly)
let dly = (tg112 - tin12) * 1e12 * ((tg112 - tin12) * 1e12 gt dly) + dly * ((tg112 - tin12) * 1e12 le dly)
let dly = (tv12 - tin12) * 1e12 * ((tv12 - tin12) * 1e12 gt dly) + dly * ((tv12 - tin12) * 1e12 le dly)
let word = 8 * (rg312 gt half) + 4 * (rg212 gt half) + 2 * (rg112 gt half) + (rg012 gt half)
let valid = rv12 gt half
let pre = (pg312 gt half) + (pg212 gt half) + (pg112 gt half) + (pg012 gt half) + (pv12 gt half)
let bad = (word ne 10) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 12: Gray word $&word valid $&valid (expected 10 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 13
meas tran pg313 find v(g3) at=52.900e-9
meas tran rg313 find v(g3) at=54.800e-9
meas tran pg213 find v(g2) at=52.900e-9
meas tran rg213 find v(g2) at=54.800e-9
meas tran pg113 find v(g1) at=52.900e-9
meas tran rg113 find v(g1) at=54.800e-9
meas tran pg013 find v(g0) at=52.900e-9
meas tran rg013 find v(g0) at=54.800e-9
meas tran pv13 find v(v) at=52.900e-9
meas tran rv13 find v(v) at=54.800e-9
meas tran tin13 when v(wr13)=$&half rise=1 from=53.000e-9
meas tran tg313 when v(g3)=$&half rise=1 from=53.000e-9
meas tran tg113 when v(g1)=$&half rise=1 from=53.000e-9
meas tran tg013 when v(g0)=$&half rise=1 from=53.000e-9
meas tran tv13 when v(v)=$&half rise=1 from=53.000e-9
let dly = 0
let dly = (tg313 - tin13) * 1e12 * ((tg313 - tin13) * 1e12 gt dly) + dly * ((tg313 - tin13) * 1e12 le dly)
let dly = (tg113 - tin13) * 1e12 * ((tg113 - tin13) * 1e12 gt dly) + dly * ((tg113 - tin13) * 1e12 le dly)
let dly = (tg013 - tin13) * 1e12 * ((tg013 - tin13) * 1e12 gt dly) + dly * ((tg013 - tin13) * 1e12 le dly)
let dly = (tv13 - tin13) * 1e12 * ((tv13 - tin13) * 1e12 gt dly) + dly * ((tv13 - tin13) * 1e12 le dly)
let word = 8 * (rg313 gt half) + 4 * (rg213 gt half) + 2 * (rg113 gt half) + (rg013 gt half)
let valid = rv13 gt half
let pre = (pg313 gt half) + (pg213 gt half) + (pg113 gt half) + (pg013 gt half) + (pv13 gt half)
let bad = (word ne 11) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 13: Gray word $&word valid $&valid (expected 11 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 14
meas tran pg314 find v(g3) at=56.900e-9
meas tran rg314 find v(g3) at=58.800e-9
meas tran pg214 find v(g2) at=56.900e-9
meas tran rg214 find v(g2) at=58.800e-9
meas tran pg114 find v(g1) at=56.900e-9
meas tran rg114 find v(g1) at=58.800e-9
meas tran pg014 find v(g0) at=56.900e-9
meas tran rg014 find v(g0) at=58.800e-9
meas tran pv14 find v(v) at=56.900e-9
meas tran rv14 find v(v) at=58.800e-9
meas tran tin14 when v(wr14)=$&half rise=1 from=57.000e-9
meas tran tg314 when v(g3)=$&half rise=1 from=57.000e-9
meas tran tg014 when v(g0)=$&half rise=1 from=57.000e-9
meas tran tv14 when v(v)=$&half rise=1 from=57.000e-9
let dly = 0
let dly = (tg314 - tin14) * 1e12 * ((tg314 - tin14) * 1e12 gt dly) + dly * ((tg314 - tin14) * 1e12 le dly)
let dly = (tg014 - tin14) * 1e12 * ((tg014 - tin14) * 1e12 gt dly) + dly * ((tg014 - tin14) * 1e12 le dly)
let dly = (tv14 - tin14) * 1e12 * ((tv14 - tin14) * 1e12 gt dly) + dly * ((tv14 - tin14) * 1e12 le dly)
let word = 8 * (rg314 gt half) + 4 * (rg214 gt half) + 2 * (rg114 gt half) + (rg014 gt half)
let valid = rv14 gt half
let pre = (pg314 gt half) + (pg214 gt half) + (pg114 gt half) + (pg014 gt half) + (pv14 gt half)
let bad = (word ne 9) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 14: Gray word $&word valid $&valid (expected 9 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 15
meas tran pg315 find v(g3) at=60.900e-9
meas tran rg315 find v(g3) at=62.800e-9
meas tran pg215 find v(g2) at=60.900e-9
meas tran rg215 find v(g2) at=62.800e-9
meas tran pg115 find v(g1) at=60.900e-9
meas tran rg115 find v(g1) at=62.800e-9
meas tran pg015 find v(g0) at=60.900e-9
meas tran rg015 find v(g0) at=62.800e-9
meas tran pv15 find v(v) at=60.900e-9
meas tran rv15 find v(v) at=62.800e-9
meas tran tin15 when v(wl15)=$&half rise=1 from=61.000e-9
meas tran tg315 when v(g3)=$&half rise=1 from=61.000e-9
meas tran tv15 when v(v)=$&half rise=1 from=61.000e-9
let dly = 0
let dly = (tg315 - tin15) * 1e12 * ((tg315 - tin15) * 1e12 gt dly) + dly * ((tg315 - tin15) * 1e12 le dly)
let dly = (tv15 - tin15) * 1e12 * ((tv15 - tin15) * 1e12 gt dly) + dly * ((tv15 - tin15) * 1e12 le dly)
let word = 8 * (rg315 gt half) + 4 * (rg215 gt half) + 2 * (rg115 gt half) + (rg015 gt half)
let valid = rv15 gt half
let pre = (pg315 gt half) + (pg215 gt half) + (pg115 gt half) + (pg015 gt half) + (pv15 gt half)
let bad = (word ne 8) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 15: Gray word $&word valid $&valid (expected 8 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 16
meas tran pg316 find v(g3) at=64.900e-9
meas tran rg316 find v(g3) at=66.800e-9
meas tran pg216 find v(g2) at=64.900e-9
meas tran rg216 find v(g2) at=66.800e-9
meas tran pg116 find v(g1) at=64.900e-9
meas tran rg116 find v(g1) at=66.800e-9
meas tran pg016 find v(g0) at=64.900e-9
meas tran rg016 find v(g0) at=66.800e-9
meas tran pv16 find v(v) at=64.900e-9
meas tran rv16 find v(v) at=66.800e-9
meas tran tin16 when v(wr7)=$&half rise=1 from=65.000e-9
meas tran tg316 when v(g3)=$&half rise=1 from=65.000e-9
meas tran tg216 when v(g2)=$&half rise=1 from=65.000e-9
meas tran tv16 when v(v)=$&half rise=1 from=65.000e-9
let dly = 0
let dly = (tg316 - tin16) * 1e12 * ((tg316 - tin16) * 1e12 gt dly) + dly * ((tg316 - tin16) * 1e12 le dly)
let dly = (tg216 - tin16) * 1e12 * ((tg216 - tin16) * 1e12 gt dly) + dly * ((tg216 - tin16) * 1e12 le dly)
let dly = (tv16 - tin16) * 1e12 * ((tv16 - tin16) * 1e12 gt dly) + dly * ((tv16 - tin16) * 1e12 le dly)
let word = 8 * (rg316 gt half) + 4 * (rg216 gt half) + 2 * (rg116 gt half) + (rg016 gt half)
let valid = rv16 gt half
let pre = (pg316 gt half) + (pg216 gt half) + (pg116 gt half) + (pg016 gt half) + (pv16 gt half)
let bad = (word ne 12) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 7 and 8: Gray word $&word valid $&valid (expected 12 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 17
meas tran pg317 find v(g3) at=68.900e-9
meas tran rg317 find v(g3) at=70.800e-9
meas tran pg217 find v(g2) at=68.900e-9
meas tran rg217 find v(g2) at=70.800e-9
meas tran pg117 find v(g1) at=68.900e-9
meas tran rg117 find v(g1) at=70.800e-9
meas tran pg017 find v(g0) at=68.900e-9
meas tran rg017 find v(g0) at=70.800e-9
meas tran pv17 find v(v) at=68.900e-9
meas tran rv17 find v(v) at=70.800e-9
meas tran tin17 when v(wr0)=$&half rise=1 from=69.000e-9
meas tran tg017 when v(g0)=$&half rise=1 from=69.000e-9
meas tran tv17 when v(v)=$&half rise=1 from=69.000e-9
let dly = 0
let dly = (tg017 - tin17) * 1e12 * ((tg017 - tin17) * 1e12 gt dly) + dly * ((tg017 - tin17) * 1e12 le dly)
let dly = (tv17 - tin17) * 1e12 * ((tv17 - tin17) * 1e12 gt dly) + dly * ((tv17 - tin17) * 1e12 le dly)
let word = 8 * (rg317 gt half) + 4 * (rg217 gt half) + 2 * (rg117 gt half) + (rg017 gt half)
let valid = rv17 gt half
let pre = (pg317 gt half) + (pg217 gt half) + (pg117 gt half) + (pg017 gt half) + (pv17 gt half)
let bad = (word ne 1) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 0 and 1: Gray word $&word valid $&valid (expected 1 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 18
meas tran pg318 find v(g3) at=72.900e-9
meas tran rg318 find v(g3) at=74.800e-9
meas tran pg218 find v(g2) at=72.900e-9
meas tran rg218 find v(g2) at=74.800e-9
meas tran pg118 find v(g1) at=72.900e-9
meas tran rg118 find v(g1) at=74.800e-9
meas tran pg018 find v(g0) at=72.900e-9
meas tran rg018 find v(g0) at=74.800e-9
meas tran pv18 find v(v) at=72.900e-9
meas tran rv18 find v(v) at=74.800e-9
meas tran tin18 when v(wr14)=$&half rise=1 from=73.000e-9
meas tran tg318 when v(g3)=$&half rise=1 from=73.000e-9
meas tran tg018 when v(g0)=$&half rise=1 from=73.000e-9
meas tran tv18 when v(v)=$&half rise=1 from=73.000e-9
let dly = 0
let dly = (tg318 - tin18) * 1e12 * ((tg318 - tin18) * 1e12 gt dly) + dly * ((tg318 - tin18) * 1e12 le dly)
let dly = (tg018 - tin18) * 1e12 * ((tg018 - tin18) * 1e12 gt dly) + dly * ((tg018 - tin18) * 1e12 le dly)
let dly = (tv18 - tin18) * 1e12 * ((tv18 - tin18) * 1e12 gt dly) + dly * ((tv18 - tin18) * 1e12 le dly)
let word = 8 * (rg318 gt half) + 4 * (rg218 gt half) + 2 * (rg118 gt half) + (rg018 gt half)
let valid = rv18 gt half
let pre = (pg318 gt half) + (pg218 gt half) + (pg118 gt half) + (pg018 gt half) + (pv18 gt half)
let bad = (word ne 9) + (valid ne 1) + (pre gt 0)
let errors = errors + bad
echo "rows 14 and 15: Gray word $&word valid $&valid (expected 9 valid 1), outputs high in precharge $&pre, delay $&dly ps"
* case 19
meas tran pg319 find v(g3) at=76.900e-9
meas tran rg319 find v(g3) at=78.800e-9
meas tran pg219 find v(g2) at=76.900e-9
meas tran rg219 find v(g2) at=78.800e-9
meas tran pg119 find v(g1) at=76.900e-9
meas tran rg119 find v(g1) at=78.800e-9
meas tran pg019 find v(g0) at=76.900e-9
meas tran rg019 find v(g0) at=78.800e-9
meas tran pv19 find v(v) at=76.900e-9
meas tran rv19 find v(v) at=78.800e-9
let dly = -1
let word = 8 * (rg319 gt half) + 4 * (rg219 gt half) + 2 * (rg119 gt half) + (rg019 gt half)
let valid = rv19 gt half
let pre = (pg319 gt half) + (pg219 gt half) + (pg119 gt half) + (pg019 gt half) + (pv19 gt half)
let bad = (word ne 0) + (valid ne 0) + (pre gt 0)
let errors = errors + bad
echo "no row: Gray word $&word valid $&valid (expected 0 valid 0), outputs high in precharge $&pre, delay $&dly ps"
meas tran iavg avg i(vrom) from=0 to=80.0e-9
let power_uw = -iavg * v(vdd)[0] * 1e6
echo "rom_power_uw = $&power_uw (one conversion each 4 ns)"
echo "rom_errors = $&errors"
.endc
.end
