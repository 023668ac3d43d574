* Window current sweep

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
xp8 vdd 0 holdp holdn t8 t8 nbias pbias op8 on8 preamp
xp9 vdd 0 holdp holdn t9 t7 nbias pbias op9 on9 preamp
xp14 vdd 0 holdp holdn t14 t2 nbias pbias op14 on14 preamp
xp15 vdd 0 holdp holdn t15 t1 nbias pbias op15 on15 preamp

* windows of slices 1, 8 and 14
xw1 vdd 0 op1 on1 op2 on2 nbias iw1 window
xw8 vdd 0 op8 on8 op9 on9 nbias iw8 window
xw14 vdd 0 op14 on14 op15 on15 nbias iw14 window

* second window pair on each preamp
xw0 vdd 0 vdd 0 op1 on1 nbias iw0 window
xw2 vdd 0 op2 on2 0 vdd nbias iw2 window
xw7 vdd 0 vdd 0 op8 on8 nbias iw7 window
xw9 vdd 0 op9 on9 0 vdd nbias iw9 window
xw13 vdd 0 vdd 0 op14 on14 nbias iw13 window
xw15 vdd 0 op15 on15 0 vdd nbias iw15 window

.control
save @n.xw1.xd.nsg13_lv_pmos[ids] @n.xw1.xtl.nsg13_lv_nmos[ids] @n.xw1.xtu.nsg13_lv_nmos[ids] @n.xw1.xtl.nsg13_lv_nmos[vds]
save @n.xw8.xd.nsg13_lv_pmos[ids] @n.xw8.xtl.nsg13_lv_nmos[ids] @n.xw8.xtu.nsg13_lv_nmos[ids] @n.xw8.xtl.nsg13_lv_nmos[vds]
save @n.xw14.xd.nsg13_lv_pmos[ids] @n.xw14.xtl.nsg13_lv_nmos[ids] @n.xw14.xtu.nsg13_lv_nmos[ids] @n.xw14.xtl.nsg13_lv_nmos[vds]
dc vin -0.4 0.4 0.001
echo "window_sweep: Iw/IB with IB = 15 uA, Iref at 1.25"
echo "slice  far_low  threshold_c  mid  threshold_c+1  far_high  max_outside  min_inside  tail_min  tail_max"
let iw = abs(@n.xw1.xd.nsg13_lv_pmos[ids])/15u
let tl = abs(@n.xw1.xtl.nsg13_lv_nmos[ids])/15u
let tu = abs(@n.xw1.xtu.nsg13_lv_nmos[ids])/15u
let farlow = iw[0]
let atlo = iw[120]
let mid = iw[140]
let athi = iw[160]
let farhigh = iw[800]
let below = iw[0,80]
let above = iw[200,800]
let outside = vecmax(below)
if vecmax(above) > outside
let outside = vecmax(above)
end
let inner = iw[130,150]
let inside = vecmin(inner)
let tmin = vecmin(tl)
if vecmin(tu) < tmin
let tmin = vecmin(tu)
end
let tmax = vecmax(tl)
if vecmax(tu) > tmax
let tmax = vecmax(tu)
end
echo "1 $&farlow $&atlo $&mid $&athi $&farhigh $&outside $&inside $&tmin $&tmax"
let vt = @n.xw1.xtl.nsg13_lv_nmos[vds]
let vtmin = vecmin(vt)
let vtmax = vecmax(vt)
echo "window_sweep: slice 1 lower tail drain from $&vtmin to $&vtmax V"
let iw = abs(@n.xw8.xd.nsg13_lv_pmos[ids])/15u
let tl = abs(@n.xw8.xtl.nsg13_lv_nmos[ids])/15u
let tu = abs(@n.xw8.xtu.nsg13_lv_nmos[ids])/15u
let farlow = iw[0]
let atlo = iw[400]
let mid = iw[420]
let athi = iw[440]
let farhigh = iw[800]
let below = iw[0,360]
let above = iw[480,800]
let outside = vecmax(below)
if vecmax(above) > outside
let outside = vecmax(above)
end
let inner = iw[410,430]
let inside = vecmin(inner)
let tmin = vecmin(tl)
if vecmin(tu) < tmin
let tmin = vecmin(tu)
end
let tmax = vecmax(tl)
if vecmax(tu) > tmax
let tmax = vecmax(tu)
end
echo "8 $&farlow $&atlo $&mid $&athi $&farhigh $&outside $&inside $&tmin $&tmax"
let vt = @n.xw8.xtl.nsg13_lv_nmos[vds]
let vtmin = vecmin(vt)
let vtmax = vecmax(vt)
echo "window_sweep: slice 8 lower tail drain from $&vtmin to $&vtmax V"
let iw = abs(@n.xw14.xd.nsg13_lv_pmos[ids])/15u
let tl = abs(@n.xw14.xtl.nsg13_lv_nmos[ids])/15u
let tu = abs(@n.xw14.xtu.nsg13_lv_nmos[ids])/15u
let farlow = iw[0]
let atlo = iw[640]
let mid = iw[660]
let athi = iw[680]
let farhigh = iw[800]
let below = iw[0,600]
let above = iw[720,800]
let outside = vecmax(below)
if vecmax(above) > outside
let outside = vecmax(above)
end
let inner = iw[650,670]
let inside = vecmin(inner)
let tmin = vecmin(tl)
if vecmin(tu) < tmin
let tmin = vecmin(tu)
end
let tmax = vecmax(tl)
if vecmax(tu) > tmax
let tmax = vecmax(tu)
end
echo "14 $&farlow $&atlo $&mid $&athi $&farhigh $&outside $&inside $&tmin $&tmax"
let vt = @n.xw14.xtl.nsg13_lv_nmos[vds]
let vtmin = vecmin(vt)
let vtmax = vecmax(vt)
echo "window_sweep: slice 14 lower tail drain from $&vtmin to $&vtmax V"
.endc

.end
