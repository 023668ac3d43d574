* Ladder taps and kickback

.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp

* supply and references
vdd vdd 0 {vdd}
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* constant-gm bias
xbias vdd 0 nbias pbias bias

* held input steps from the bottom of the range to the middle
vcm cm 0 0.8
vin dd 0 pwl(0 -0.34 1n -0.34 1.05n 0)
ep hp cm dd 0 0.5
en hn cm dd 0 -0.5
rhp hp holdp 50
rhn hn holdn 50
cwire_holdp holdp 0 30f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 30f $ wire load, hold rail across 16 slices

* preamps k on TAPk and TAP(16-k)
xp1 vdd 0 holdp holdn t1 t15 nbias pbias op1 on1 preamp
xp2 vdd 0 holdp holdn t2 t14 nbias pbias op2 on2 preamp
xp3 vdd 0 holdp holdn t3 t13 nbias pbias op3 on3 preamp
xp4 vdd 0 holdp holdn t4 t12 nbias pbias op4 on4 preamp
xp5 vdd 0 holdp holdn t5 t11 nbias pbias op5 on5 preamp
xp6 vdd 0 holdp holdn t6 t10 nbias pbias op6 on6 preamp
xp7 vdd 0 holdp holdn t7 t9 nbias pbias op7 on7 preamp
xp8 vdd 0 holdp holdn t8 t8 nbias pbias op8 on8 preamp
xp9 vdd 0 holdp holdn t9 t7 nbias pbias op9 on9 preamp
xp10 vdd 0 holdp holdn t10 t6 nbias pbias op10 on10 preamp
xp11 vdd 0 holdp holdn t11 t5 nbias pbias op11 on11 preamp
xp12 vdd 0 holdp holdn t12 t4 nbias pbias op12 on12 preamp
xp13 vdd 0 holdp holdn t13 t3 nbias pbias op13 on13 preamp
xp14 vdd 0 holdp holdn t14 t2 nbias pbias op14 on14 preamp
xp15 vdd 0 holdp holdn t15 t1 nbias pbias op15 on15 preamp

* windows as preamp loads, edge pairs tied inside
xw0 vdd 0 vdd 0 op1 on1 nbias iw0 window
xw1 vdd 0 op1 on1 op2 on2 nbias iw1 window
xw2 vdd 0 op2 on2 op3 on3 nbias iw2 window
xw3 vdd 0 op3 on3 op4 on4 nbias iw3 window
xw4 vdd 0 op4 on4 op5 on5 nbias iw4 window
xw5 vdd 0 op5 on5 op6 on6 nbias iw5 window
xw6 vdd 0 op6 on6 op7 on7 nbias iw6 window
xw7 vdd 0 op7 on7 op8 on8 nbias iw7 window
xw8 vdd 0 op8 on8 op9 on9 nbias iw8 window
xw9 vdd 0 op9 on9 op10 on10 nbias iw9 window
xw10 vdd 0 op10 on10 op11 on11 nbias iw10 window
xw11 vdd 0 op11 on11 op12 on12 nbias iw11 window
xw12 vdd 0 op12 on12 op13 on13 nbias iw12 window
xw13 vdd 0 op13 on13 op14 on14 nbias iw13 window
xw14 vdd 0 op14 on14 op15 on15 nbias iw14 window
xw15 vdd 0 op15 on15 0 vdd nbias iw15 window

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) i(vrefp)
.control
op
echo "ladder_taps: tap  voltage_V  ideal_V  error_mV"
let e = (v(t1) - 0.66)*1000
let v1 = v(t1)
echo "1 $&v1 0.66 $&e"
let e = (v(t2) - 0.68)*1000
let v2 = v(t2)
echo "2 $&v2 0.68 $&e"
let e = (v(t3) - 0.70)*1000
let v3 = v(t3)
echo "3 $&v3 0.70 $&e"
let e = (v(t4) - 0.72)*1000
let v4 = v(t4)
echo "4 $&v4 0.72 $&e"
let e = (v(t5) - 0.74)*1000
let v5 = v(t5)
echo "5 $&v5 0.74 $&e"
let e = (v(t6) - 0.76)*1000
let v6 = v(t6)
echo "6 $&v6 0.76 $&e"
let e = (v(t7) - 0.78)*1000
let v7 = v(t7)
echo "7 $&v7 0.78 $&e"
let e = (v(t8) - 0.80)*1000
let v8 = v(t8)
echo "8 $&v8 0.80 $&e"
let e = (v(t9) - 0.82)*1000
let v9 = v(t9)
echo "9 $&v9 0.82 $&e"
let e = (v(t10) - 0.84)*1000
let v10 = v(t10)
echo "10 $&v10 0.84 $&e"
let e = (v(t11) - 0.86)*1000
let v11 = v(t11)
echo "11 $&v11 0.86 $&e"
let e = (v(t12) - 0.88)*1000
let v12 = v(t12)
echo "12 $&v12 0.88 $&e"
let e = (v(t13) - 0.90)*1000
let v13 = v(t13)
echo "13 $&v13 0.90 $&e"
let e = (v(t14) - 0.92)*1000
let v14 = v(t14)
echo "14 $&v14 0.92 $&e"
let e = (v(t15) - 0.94)*1000
let v15 = v(t15)
echo "15 $&v15 0.94 $&e"
let iref = -i(vrefp)*1e6
echo "ladder_taps: reference current $&iref uA"
tran 5p 4n 0 50p
echo "ladder_taps: kickback of a 340 mV held step, tap  peak_mV  recovery_ns (within 0.5 mV of final)  error_at_typ_CMP_mV  error_at_slow_CMP_mV"
meas tran fin1 find v(t1) at=3.9n
let dev1 = abs(v(t1) - fin1)*1000
meas tran pk1 max dev1 from=1n to=3.9n
meas tran rec1 when dev1=0.5 fall=last from=1n to=3.9n
let rns1 = (rec1 - 1.025n)*1e9
meas tran s1 find dev1 at=1.595n
meas tran w1 find dev1 at=1.875n
echo "1 $&pk1 $&rns1 $&s1 $&w1"
meas tran fin4 find v(t4) at=3.9n
let dev4 = abs(v(t4) - fin4)*1000
meas tran pk4 max dev4 from=1n to=3.9n
meas tran rec4 when dev4=0.5 fall=last from=1n to=3.9n
let rns4 = (rec4 - 1.025n)*1e9
meas tran s4 find dev4 at=1.595n
meas tran w4 find dev4 at=1.875n
echo "4 $&pk4 $&rns4 $&s4 $&w4"
meas tran fin8 find v(t8) at=3.9n
let dev8 = abs(v(t8) - fin8)*1000
meas tran pk8 max dev8 from=1n to=3.9n
meas tran rec8 when dev8=0.5 fall=last from=1n to=3.9n
let rns8 = (rec8 - 1.025n)*1e9
meas tran s8 find dev8 at=1.595n
meas tran w8 find dev8 at=1.875n
echo "8 $&pk8 $&rns8 $&s8 $&w8"
meas tran fin12 find v(t12) at=3.9n
let dev12 = abs(v(t12) - fin12)*1000
meas tran pk12 max dev12 from=1n to=3.9n
meas tran rec12 when dev12=0.5 fall=last from=1n to=3.9n
let rns12 = (rec12 - 1.025n)*1e9
meas tran s12 find dev12 at=1.595n
meas tran w12 find dev12 at=1.875n
echo "12 $&pk12 $&rns12 $&s12 $&w12"
meas tran fin15 find v(t15) at=3.9n
let dev15 = abs(v(t15) - fin15)*1000
meas tran pk15 max dev15 from=1n to=3.9n
meas tran rec15 when dev15=0.5 fall=last from=1n to=3.9n
let rns15 = (rec15 - 1.025n)*1e9
meas tran s15 find dev15 at=1.595n
meas tran w15 find dev15 at=1.875n
echo "15 $&pk15 $&rns15 $&s15 $&w15"
.endc

.end
