* Three slices on the ladder

.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/window.sp
.include $ROOT/netlist/reference.sp
.include $ROOT/netlist/current_comparator.sp
.include $ROOT/netlist/slice.sp

* supply and references
vdd vdd 0 {vdd}
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* bias stand-in
ibn vdd nbias 5u
xbn nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS bias unit
xreference vdd 0 nbias pref reference

* held input, 0.8 V common mode through 50 ohm
vcm cm 0 0.8
vin dd 0 0
ep hp cm dd 0 0.5
en hn cm dd 0 -0.5
rhp hp holdp 50
rhn hn holdn 50
cwire_holdp holdp 0 30f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 30f $ wire load, hold rail across 16 slices

* CMP from 0.57 ns after a sampling edge at 1 ns, 50 ps edges
vcmp cmp 0 pulse(0 {vdd} 1.545n 50p 50p 1.95n 4n)
vcmpb cmp_b 0 pulse({vdd} 0 1.545n 50p 50p 1.95n 4n)

* slices 7 to 9 and their neighbour preamps
xs7 vdd 0 holdp holdn t7 t9 nbias nbias pref op7 on7 op8 on8 cmp cmp_b op7 on7 il7 ir7 flag7 slice
xs8 vdd 0 holdp holdn t8 t8 nbias nbias pref op8 on8 op9 on9 cmp cmp_b op8 on8 il8 ir8 flag8 slice
xs9 vdd 0 holdp holdn t9 t7 nbias nbias pref op9 on9 op10 on10 cmp cmp_b op9 on9 il9 ir9 flag9 slice
vddx vddx 0 {vdd}
xp10 vddx 0 holdp holdn t10 t6 nbias pref op10 on10 preamp
xw6 vddx 0 vddx 0 op7 on7 nbias iw6 window
xw10 vddx 0 op10 on10 0 vddx nbias iw10 window
cwire_op10 op10 0 10f $ wire load, to slices 9 and 10
cwire_on10 on10 0 10f $ wire load, to slices 9 and 10

* latch nodes held at 0.6 V
vil7 il7 0 0.6
vir7 ir7 0 0.6
vil8 il8 0 0.6
vir8 ir8 0 0.6
vil9 il9 0 0.6
vir9 ir9 0 0.6
cflag7 flag7 0 5f $ gate load of the next stage
cflag8 flag8 0 5f $ gate load of the next stage
cflag9 flag9 0 5f $ gate load of the next stage

.save v(vdd) v(flag7) v(flag8) v(flag9) i(vil7) i(vir7) i(vil8) i(vir8) i(vil9) i(vir9) i(vdd)
.control
echo "slice_dc: input_mV  flag7 flag8 flag9 (at CMP + 0.15 ns and + 1 ns)  IL7 IR7 IL8 IR8 IL9 IR9 (uA at CMP + 1 ns)  supply_uA_per_slice_in_reset"
alter vin dc = 0.02
tran 10p 3.6n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran fa7 find v(flag7) at=1.72n
meas tran fb7 find v(flag7) at=2.57n
let ga7 = floor(0.9*abs(fa7)/half)
let gb7 = floor(0.9*abs(fb7)/half)
meas tran fa8 find v(flag8) at=1.72n
meas tran fb8 find v(flag8) at=2.57n
let ga8 = floor(0.9*abs(fa8)/half)
let gb8 = floor(0.9*abs(fb8)/half)
meas tran fa9 find v(flag9) at=1.72n
meas tran fb9 find v(flag9) at=2.57n
let ga9 = floor(0.9*abs(fa9)/half)
let gb9 = floor(0.9*abs(fb9)/half)
meas tran il7 find i(vil7) at=2.57n
let ul7 = il7*1e6
meas tran ir7 find i(vir7) at=2.57n
let ur7 = ir7*1e6
meas tran il8 find i(vil8) at=2.57n
let ul8 = il8*1e6
meas tran ir8 find i(vir8) at=2.57n
let ur8 = ir8*1e6
meas tran il9 find i(vil9) at=2.57n
let ul9 = il9*1e6
meas tran ir9 find i(vir9) at=2.57n
let ur9 = ir9*1e6
meas tran isup avg i(vdd) from=0.5n to=1.5n
let usup = -isup*1e6/3
echo "20 $&ga7/$&gb7 $&ga8/$&gb8 $&ga9/$&gb9 $&ul7 $&ur7 $&ul8 $&ur8 $&ul9 $&ur9 $&usup"
alter vin dc = -0.0025
tran 10p 3.6n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran fa7 find v(flag7) at=1.72n
meas tran fb7 find v(flag7) at=2.57n
let ga7 = floor(0.9*abs(fa7)/half)
let gb7 = floor(0.9*abs(fb7)/half)
meas tran fa8 find v(flag8) at=1.72n
meas tran fb8 find v(flag8) at=2.57n
let ga8 = floor(0.9*abs(fa8)/half)
let gb8 = floor(0.9*abs(fb8)/half)
meas tran fa9 find v(flag9) at=1.72n
meas tran fb9 find v(flag9) at=2.57n
let ga9 = floor(0.9*abs(fa9)/half)
let gb9 = floor(0.9*abs(fb9)/half)
meas tran il7 find i(vil7) at=2.57n
let ul7 = il7*1e6
meas tran ir7 find i(vir7) at=2.57n
let ur7 = ir7*1e6
meas tran il8 find i(vil8) at=2.57n
let ul8 = il8*1e6
meas tran ir8 find i(vir8) at=2.57n
let ur8 = ir8*1e6
meas tran il9 find i(vil9) at=2.57n
let ul9 = il9*1e6
meas tran ir9 find i(vir9) at=2.57n
let ur9 = ir9*1e6
meas tran isup avg i(vdd) from=0.5n to=1.5n
let usup = -isup*1e6/3
echo "-2.5 $&ga7/$&gb7 $&ga8/$&gb8 $&ga9/$&gb9 $&ul7 $&ur7 $&ul8 $&ur8 $&ul9 $&ur9 $&usup"
alter vin dc = 0.0025
tran 10p 3.6n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran fa7 find v(flag7) at=1.72n
meas tran fb7 find v(flag7) at=2.57n
let ga7 = floor(0.9*abs(fa7)/half)
let gb7 = floor(0.9*abs(fb7)/half)
meas tran fa8 find v(flag8) at=1.72n
meas tran fb8 find v(flag8) at=2.57n
let ga8 = floor(0.9*abs(fa8)/half)
let gb8 = floor(0.9*abs(fb8)/half)
meas tran fa9 find v(flag9) at=1.72n
meas tran fb9 find v(flag9) at=2.57n
let ga9 = floor(0.9*abs(fa9)/half)
let gb9 = floor(0.9*abs(fb9)/half)
meas tran il7 find i(vil7) at=2.57n
let ul7 = il7*1e6
meas tran ir7 find i(vir7) at=2.57n
let ur7 = ir7*1e6
meas tran il8 find i(vil8) at=2.57n
let ul8 = il8*1e6
meas tran ir8 find i(vir8) at=2.57n
let ur8 = ir8*1e6
meas tran il9 find i(vil9) at=2.57n
let ul9 = il9*1e6
meas tran ir9 find i(vir9) at=2.57n
let ur9 = ir9*1e6
meas tran isup avg i(vdd) from=0.5n to=1.5n
let usup = -isup*1e6/3
echo "2.5 $&ga7/$&gb7 $&ga8/$&gb8 $&ga9/$&gb9 $&ul7 $&ur7 $&ul8 $&ur8 $&ul9 $&ur9 $&usup"
alter vin dc = 0.0375
tran 10p 3.6n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran fa7 find v(flag7) at=1.72n
meas tran fb7 find v(flag7) at=2.57n
let ga7 = floor(0.9*abs(fa7)/half)
let gb7 = floor(0.9*abs(fb7)/half)
meas tran fa8 find v(flag8) at=1.72n
meas tran fb8 find v(flag8) at=2.57n
let ga8 = floor(0.9*abs(fa8)/half)
let gb8 = floor(0.9*abs(fb8)/half)
meas tran fa9 find v(flag9) at=1.72n
meas tran fb9 find v(flag9) at=2.57n
let ga9 = floor(0.9*abs(fa9)/half)
let gb9 = floor(0.9*abs(fb9)/half)
meas tran il7 find i(vil7) at=2.57n
let ul7 = il7*1e6
meas tran ir7 find i(vir7) at=2.57n
let ur7 = ir7*1e6
meas tran il8 find i(vil8) at=2.57n
let ul8 = il8*1e6
meas tran ir8 find i(vir8) at=2.57n
let ur8 = ir8*1e6
meas tran il9 find i(vil9) at=2.57n
let ul9 = il9*1e6
meas tran ir9 find i(vir9) at=2.57n
let ur9 = ir9*1e6
meas tran isup avg i(vdd) from=0.5n to=1.5n
let usup = -isup*1e6/3
echo "37.5 $&ga7/$&gb7 $&ga8/$&gb8 $&ga9/$&gb9 $&ul7 $&ur7 $&ul8 $&ur8 $&ul9 $&ur9 $&usup"
alter vin dc = 0.0425
tran 10p 3.6n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran fa7 find v(flag7) at=1.72n
meas tran fb7 find v(flag7) at=2.57n
let ga7 = floor(0.9*abs(fa7)/half)
let gb7 = floor(0.9*abs(fb7)/half)
meas tran fa8 find v(flag8) at=1.72n
meas tran fb8 find v(flag8) at=2.57n
let ga8 = floor(0.9*abs(fa8)/half)
let gb8 = floor(0.9*abs(fb8)/half)
meas tran fa9 find v(flag9) at=1.72n
meas tran fb9 find v(flag9) at=2.57n
let ga9 = floor(0.9*abs(fa9)/half)
let gb9 = floor(0.9*abs(fb9)/half)
meas tran il7 find i(vil7) at=2.57n
let ul7 = il7*1e6
meas tran ir7 find i(vir7) at=2.57n
let ur7 = ir7*1e6
meas tran il8 find i(vil8) at=2.57n
let ul8 = il8*1e6
meas tran ir8 find i(vir8) at=2.57n
let ur8 = ir8*1e6
meas tran il9 find i(vil9) at=2.57n
let ul9 = il9*1e6
meas tran ir9 find i(vir9) at=2.57n
let ur9 = ir9*1e6
meas tran isup avg i(vdd) from=0.5n to=1.5n
let usup = -isup*1e6/3
echo "42.5 $&ga7/$&gb7 $&ga8/$&gb8 $&ga9/$&gb9 $&ul7 $&ur7 $&ul8 $&ur8 $&ul9 $&ur9 $&usup"
.endc

.end
