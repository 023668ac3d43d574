* Preamp step response

.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp

* supply and references
vdd vdd 0 {vdd}
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* bias stand-in
ibn vdd nbias 5u
xbn nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ NMOS bias unit
ibp pbias 0 5u
xbp pbias pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS bias unit

* held input, 1 LSB step across threshold 8
vcm cm 0 0.8
vin dd 0 pwl(0 -0.02 1n -0.02 1.05n 0.02)
ep hp cm dd 0 0.5
en hn cm dd 0 -0.5
rhp hp holdp 50
rhn hn holdn 50
cwire_holdp holdp 0 30f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 30f $ wire load, hold rail across 16 slices

* preamp 8 with its neighbours on the same hold rail
xp7 vdd 0 holdp holdn t7 t9 nbias pbias op7 on7 preamp
xp8 vdd 0 holdp holdn t8 t8 nbias pbias op8 on8 preamp
xp9 vdd 0 holdp holdn t9 t7 nbias pbias op9 on9 preamp

* both window pairs on preamp 8
xw7 vdd 0 op7 on7 op8 on8 nbias iw7 window
xw8 vdd 0 op8 on8 op9 on9 nbias iw8 window
cwire_op8 op8 0 10f $ wire load, to slices 7 and 8
cwire_on8 on8 0 10f $ wire load, to slices 7 and 8

.save v(op8) v(on8) v(holdp) v(holdn)
.control
tran 5p 6n 0 50p
let out = v(op8) - v(on8)
meas tran start find out at=0.99n
meas tran final find out at=5.9n
let level = start + 0.632*(final - start)
let tau = 0
meas tran cross when out=$&level cross=1
let tau = (cross - 1.025n)*1e9
let l10 = start + 0.1*(final - start)
let l90 = start + 0.9*(final - start)
let l99 = start + 0.99*(final - start)
meas tran t10 when out=$&l10 cross=1
meas tran t90 when out=$&l90 cross=1
meas tran t99 when out=$&l99 cross=1
let rise = (t90 - t10)*1e9
let settle = (t99 - 1.025n)*1e9
echo "preamp_step: output $&start V to $&final V"
echo "preamp_step: time constant $&tau ns, 10-90 $&rise ns, 1% settling $&settle ns"
.endc

.end
