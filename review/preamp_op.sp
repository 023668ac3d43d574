* Preamp and window operating point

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

.control
alter vin dc = -0.280
op
echo "preamp_op: input at transition 1, -280 mV"
echo "device  vds_V  vdsat_V  margin_V"
let vds = abs(@n.xp1.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp1.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp1.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp1.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp1.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp1.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp1.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp1.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp1.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp1.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp1.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp1.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp1.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp1.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp1.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp1.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp1.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp1.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp2.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp2.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp2.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp2.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp2.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp2.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp2.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp2.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp2.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp2.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp2.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp2.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp2.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp2.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp2.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp2.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp2.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xl1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xl1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xl1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xl2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xl2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xl2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xu1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xu1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xu1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xu2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xu2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xu2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xcl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xcl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xcl $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xcu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xcu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xcu $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xtl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xtl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xtl $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xtu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw0.xtu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window0.xtu $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw0.xd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window0.xd $&vds $&vdsat $&margin"
let vds = abs(@n.xw0.xdd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw0.xdd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window0.xdd $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xl1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xl1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xl1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xl2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xl2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xl2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xu1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xu1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xu1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xu2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xu2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xu2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xcl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xcl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xcl $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xcu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xcu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xcu $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xtl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xtl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xtl $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xtu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw1.xtu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window1.xtu $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw1.xd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window1.xd $&vds $&vdsat $&margin"
let vds = abs(@n.xw1.xdd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw1.xdd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window1.xdd $&vds $&vdsat $&margin"
alter vin dc = 0.000
op
echo "preamp_op: input at transition 8, 0 mV"
echo "device  vds_V  vdsat_V  margin_V"
let vds = abs(@n.xp7.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp7.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp7.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp7.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp7.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp7.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp7.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp7.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp7.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp7.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp7.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp7.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp7.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp7.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp7.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp7.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp7.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp7.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp8.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp8.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp8.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp8.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp8.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp8.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp8.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp8.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp8.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp8.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp8.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp8.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp8.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp8.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp8.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp8.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp8.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp9.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp9.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp9.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp9.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp9.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp9.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp9.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp9.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp9.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp9.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp9.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp9.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp9.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp9.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp9.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp9.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp9.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xl1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xl1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xl1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xl2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xl2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xl2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xu1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xu1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xu1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xu2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xu2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xu2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xcl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xcl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xcl $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xcu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xcu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xcu $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xtl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xtl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xtl $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xtu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw7.xtu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window7.xtu $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw7.xd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window7.xd $&vds $&vdsat $&margin"
let vds = abs(@n.xw7.xdd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw7.xdd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window7.xdd $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xl1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xl1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xl1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xl2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xl2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xl2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xu1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xu1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xu1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xu2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xu2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xu2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xcl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xcl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xcl $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xcu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xcu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xcu $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xtl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xtl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xtl $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xtu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw8.xtu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window8.xtu $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw8.xd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window8.xd $&vds $&vdsat $&margin"
let vds = abs(@n.xw8.xdd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw8.xdd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window8.xdd $&vds $&vdsat $&margin"
alter vin dc = 0.280
op
echo "preamp_op: input at transition 15, 280 mV"
echo "device  vds_V  vdsat_V  margin_V"
let vds = abs(@n.xp14.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp14.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp14.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp14.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp14.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp14.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp14.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp14.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp14.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp14.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp14.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp14.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp14.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp14.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp14.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp14.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp14.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp14.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xm1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp15.xm1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp15.xm1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xm2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp15.xm2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp15.xm2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xm3.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp15.xm3.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp15.xm3 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xm4.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp15.xm4.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp15.xm4 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xt1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp15.xt1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp15.xt1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xt2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xp15.xt2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "preamp15.xt2 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xs1.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp15.xs1.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp15.xs1 $&vds $&vdsat $&margin"
let vds = abs(@n.xp15.xs2.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xp15.xs2.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "preamp15.xs2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xl1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xl1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xl1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xl2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xl2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xl2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xu1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xu1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xu1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xu2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xu2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xu2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xcl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xcl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xcl $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xcu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xcu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xcu $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xtl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xtl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xtl $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xtu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw14.xtu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window14.xtu $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw14.xd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window14.xd $&vds $&vdsat $&margin"
let vds = abs(@n.xw14.xdd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw14.xdd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window14.xdd $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xl1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xl1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xl1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xl2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xl2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xl2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xu1.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xu1.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xu1 $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xu2.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xu2.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xu2 $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xcl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xcl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xcl $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xcu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xcu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xcu $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xtl.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xtl.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xtl $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xtu.nsg13_lv_nmos[vds])
let vdsat = abs(@n.xw15.xtu.nsg13_lv_nmos[vdss])
let margin = vds - vdsat
echo "window15.xtu $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw15.xd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window15.xd $&vds $&vdsat $&margin"
let vds = abs(@n.xw15.xdd.nsg13_lv_pmos[vds])
let vdsat = abs(@n.xw15.xdd.nsg13_lv_pmos[vdss])
let margin = vds - vdsat
echo "window15.xdd $&vds $&vdsat $&margin"
.endc

.end
