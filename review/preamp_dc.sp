* Preamp DC transfer on the ladder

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

* held input, 0.8 V common mode through 50 ohm
vcm cm 0 0.8
vin dd 0 0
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

.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15)

.control
dc vin -0.34 0.34 0.00025
echo "preamp_dc: zero crossings and gain"
echo "k  threshold_mV  crossing_mV  error_mV  gain"
let worst_error = 0
let gain_min = 99
let gain_max = 0
let zc = 99
meas dc zc when v(op1)=v(on1)
let out = v(op1) - v(on1)
let gain = (out[242] - out[238])/0.001
let err = (zc - -0.280)*1000
let zmv = zc*1000
if zc > 1
echo "1 -280 failed"
else
echo "1 -280 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op2)=v(on2)
let out = v(op2) - v(on2)
let gain = (out[402] - out[398])/0.001
let err = (zc - -0.240)*1000
let zmv = zc*1000
if zc > 1
echo "2 -240 failed"
else
echo "2 -240 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op3)=v(on3)
let out = v(op3) - v(on3)
let gain = (out[562] - out[558])/0.001
let err = (zc - -0.200)*1000
let zmv = zc*1000
if zc > 1
echo "3 -200 failed"
else
echo "3 -200 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op4)=v(on4)
let out = v(op4) - v(on4)
let gain = (out[722] - out[718])/0.001
let err = (zc - -0.160)*1000
let zmv = zc*1000
if zc > 1
echo "4 -160 failed"
else
echo "4 -160 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op5)=v(on5)
let out = v(op5) - v(on5)
let gain = (out[882] - out[878])/0.001
let err = (zc - -0.120)*1000
let zmv = zc*1000
if zc > 1
echo "5 -120 failed"
else
echo "5 -120 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op6)=v(on6)
let out = v(op6) - v(on6)
let gain = (out[1042] - out[1038])/0.001
let err = (zc - -0.080)*1000
let zmv = zc*1000
if zc > 1
echo "6 -80 failed"
else
echo "6 -80 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op7)=v(on7)
let out = v(op7) - v(on7)
let gain = (out[1202] - out[1198])/0.001
let err = (zc - -0.040)*1000
let zmv = zc*1000
if zc > 1
echo "7 -40 failed"
else
echo "7 -40 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op8)=v(on8)
let out = v(op8) - v(on8)
let gain = (out[1362] - out[1358])/0.001
let err = (zc - 0.000)*1000
let zmv = zc*1000
if zc > 1
echo "8 0 failed"
else
echo "8 0 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op9)=v(on9)
let out = v(op9) - v(on9)
let gain = (out[1522] - out[1518])/0.001
let err = (zc - 0.040)*1000
let zmv = zc*1000
if zc > 1
echo "9 40 failed"
else
echo "9 40 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op10)=v(on10)
let out = v(op10) - v(on10)
let gain = (out[1682] - out[1678])/0.001
let err = (zc - 0.080)*1000
let zmv = zc*1000
if zc > 1
echo "10 80 failed"
else
echo "10 80 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op11)=v(on11)
let out = v(op11) - v(on11)
let gain = (out[1842] - out[1838])/0.001
let err = (zc - 0.120)*1000
let zmv = zc*1000
if zc > 1
echo "11 120 failed"
else
echo "11 120 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op12)=v(on12)
let out = v(op12) - v(on12)
let gain = (out[2002] - out[1998])/0.001
let err = (zc - 0.160)*1000
let zmv = zc*1000
if zc > 1
echo "12 160 failed"
else
echo "12 160 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op13)=v(on13)
let out = v(op13) - v(on13)
let gain = (out[2162] - out[2158])/0.001
let err = (zc - 0.200)*1000
let zmv = zc*1000
if zc > 1
echo "13 200 failed"
else
echo "13 200 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op14)=v(on14)
let out = v(op14) - v(on14)
let gain = (out[2322] - out[2318])/0.001
let err = (zc - 0.240)*1000
let zmv = zc*1000
if zc > 1
echo "14 240 failed"
else
echo "14 240 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let zc = 99
meas dc zc when v(op15)=v(on15)
let out = v(op15) - v(on15)
let gain = (out[2482] - out[2478])/0.001
let err = (zc - 0.280)*1000
let zmv = zc*1000
if zc > 1
echo "15 280 failed"
else
echo "15 280 $&zmv $&err $&gain"
let worst_error = max(worst_error, abs(err))
let gain_min = min(gain_min, gain)
let gain_max = max(gain_max, gain)
end
let cmx = (v(op8)+v(on8))/2
let cm8 = cmx[1360]
let full = v(op8)-v(on8)
let swing = full[0]
echo "crossing_error_max_mv = $&worst_error"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "preamp_dc: preamp 8 output common mode at its threshold $&cm8 V, output at -340 mV $&swing V"
.endc

.end
