* Current comparator step

.include $ROOT/netlist/current_comparator.sp

* supply and bias stand-in
vdd vdd 0 {vdd}
ibp pbias 0 5u
xbp pbias pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ PMOS bias unit

* sampling edges every 4 ns from 1 ns, CMP after the slow or typical delay
.param ib=15u
.param tcmp={vdd > 1.1 ? 0.57n : 0.85n}
vcmp cmp 0 pulse(0 {vdd} {1n+tcmp-25p} 50p 50p {2n-50p} 4n)
vcmpb cmp_b 0 pulse({vdd} 0 {1n+tcmp-25p} 50p 50p {2n-50p} 4n)

* window diode driven by an ideal Iw, stepped at each sampling edge
xd iwg iwg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ same as the window diode
iiw iwg 0 pwl(0 {1.25*ib} 1n {1*ib} 1.05n {1.2*ib} 3n {1.2*ib} 3.05n {1*ib} 5n {1*ib} 5.05n {1.3*ib} 7n {1.3*ib} 7.05n {2*ib} 9n {2*ib} 9.05n {1.2*ib} 11n {1.2*ib} 11.05n {2*ib} 13n {2*ib} 13.05n {1.3*ib} 15n {1.3*ib} 15.05n {1.25*ib} 17n {1.25*ib} 17.05n {1.23*ib} 19n {1.23*ib} 19.05n {1.25*ib} 21n {1.25*ib} 21.05n {1.27*ib})

* slice loads on IWG and FLAG_B
xcl cl iwg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ 4x copy
xsl il flag_b cl vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ copy switch
xcr cr iwg vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u $ 4x copy
xsr ir flag_b cr vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u $ copy switch
vil il 0 0.6
vir ir 0 0.6
cwire_iwg iwg 0 5f $ wire load, diode to comparator and copies
cwire_flag flag_b 0 5f $ wire load, to both switches
cflag flag 0 5f $ gate load of the next stage

xcmp vdd 0 iwg pbias cmp cmp_b flag flag_b current_comparator

.save @n.xcmp.xcopy.nsg13_lv_pmos[ids] @n.xcmp.xref.nsg13_lv_pmos[ids] v(vdd) v(flag) v(flag_b) v(cmp) v(iwg) v(xcmp.xa) v(xcmp.xb) v(xcmp.oa) v(xcmp.ob) v(xcmp.oa_b)
.control
op
let icopy = abs(@n.xcmp.xcopy.nsg13_lv_pmos[ids])/15u
let iref = abs(@n.xcmp.xref.nsg13_lv_pmos[ids])/15u
let ratio = icopy/1.25
let shift = (iref/ratio - 1.25)*100
echo "current_comparator_step: at Iw = 1.25 IB the copy gives $&icopy IB and the reference $&iref IB, so the threshold sits at Iw = 1.25 IB + $&shift % of IB"
tran 10p 25n 0 50p
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let split = abs(v(xcmp.oa) - v(xcmp.ob))
let tcmp = @vcmp[pulse][2] + 25p - 1n
echo "current_comparator_step: CMP at $&tcmp s after each sampling edge"
echo "Iw/IB  flag_at_0.15ns  flag_b_at_0.15ns  flag_in_reset  flag_b_in_reset  flag_at_0.5ns  decision_ns  va-vb_at_CMP_mV"
let tc = 1n + tcmp
let tr = tc + 0.15n
let tz = tc - 0.2n
meas tran f find v(flag) at=$&tr
meas tran fb find v(flag_b) at=$&tr
let tq = tc + 0.5n
meas tran q find v(flag) at=$&tq
let ql = floor(0.9*abs(q)/half)
meas tran z find v(flag) at=$&tz
meas tran zb find v(flag_b) at=$&tz
meas tran va find v(xcmp.xa) at=$&tc
meas tran vb find v(xcmp.xb) at=$&tc
let dmv = (va - vb)*1000
let fl = floor(0.9*abs(f)/half)
let fbl = floor(0.9*abs(fb)/half)
let zl = floor(0.9*abs(z)/half)
let zbl = floor(0.9*abs(zb)/half)
let tl = 99
meas tran tl when split=$&half rise=1 from=$&tc
let tln = (tl - tc)*1e9
echo "1.20 $&fl $&fbl $&zl $&zbl $&ql $&tln $&dmv"
let tc = 5n + tcmp
let tr = tc + 0.15n
let tz = tc - 0.2n
meas tran f find v(flag) at=$&tr
meas tran fb find v(flag_b) at=$&tr
let tq = tc + 0.5n
meas tran q find v(flag) at=$&tq
let ql = floor(0.9*abs(q)/half)
meas tran z find v(flag) at=$&tz
meas tran zb find v(flag_b) at=$&tz
meas tran va find v(xcmp.xa) at=$&tc
meas tran vb find v(xcmp.xb) at=$&tc
let dmv = (va - vb)*1000
let fl = floor(0.9*abs(f)/half)
let fbl = floor(0.9*abs(fb)/half)
let zl = floor(0.9*abs(z)/half)
let zbl = floor(0.9*abs(zb)/half)
let tl = 99
meas tran tl when split=$&half rise=1 from=$&tc
let tln = (tl - tc)*1e9
echo "1.30 $&fl $&fbl $&zl $&zbl $&ql $&tln $&dmv"
let tc = 9n + tcmp
let tr = tc + 0.15n
let tz = tc - 0.2n
meas tran f find v(flag) at=$&tr
meas tran fb find v(flag_b) at=$&tr
let tq = tc + 0.5n
meas tran q find v(flag) at=$&tq
let ql = floor(0.9*abs(q)/half)
meas tran z find v(flag) at=$&tz
meas tran zb find v(flag_b) at=$&tz
meas tran va find v(xcmp.xa) at=$&tc
meas tran vb find v(xcmp.xb) at=$&tc
let dmv = (va - vb)*1000
let fl = floor(0.9*abs(f)/half)
let fbl = floor(0.9*abs(fb)/half)
let zl = floor(0.9*abs(z)/half)
let zbl = floor(0.9*abs(zb)/half)
let tl = 99
meas tran tl when split=$&half rise=1 from=$&tc
let tln = (tl - tc)*1e9
echo "1.20 $&fl $&fbl $&zl $&zbl $&ql $&tln $&dmv"
let tc = 13n + tcmp
let tr = tc + 0.15n
let tz = tc - 0.2n
meas tran f find v(flag) at=$&tr
meas tran fb find v(flag_b) at=$&tr
let tq = tc + 0.5n
meas tran q find v(flag) at=$&tq
let ql = floor(0.9*abs(q)/half)
meas tran z find v(flag) at=$&tz
meas tran zb find v(flag_b) at=$&tz
meas tran va find v(xcmp.xa) at=$&tc
meas tran vb find v(xcmp.xb) at=$&tc
let dmv = (va - vb)*1000
let fl = floor(0.9*abs(f)/half)
let fbl = floor(0.9*abs(fb)/half)
let zl = floor(0.9*abs(z)/half)
let zbl = floor(0.9*abs(zb)/half)
let tl = 99
meas tran tl when split=$&half rise=1 from=$&tc
let tln = (tl - tc)*1e9
echo "1.30 $&fl $&fbl $&zl $&zbl $&ql $&tln $&dmv"
let tc = 17n + tcmp
let tr = tc + 0.15n
let tz = tc - 0.2n
meas tran f find v(flag) at=$&tr
meas tran fb find v(flag_b) at=$&tr
let tq = tc + 0.5n
meas tran q find v(flag) at=$&tq
let ql = floor(0.9*abs(q)/half)
meas tran z find v(flag) at=$&tz
meas tran zb find v(flag_b) at=$&tz
meas tran va find v(xcmp.xa) at=$&tc
meas tran vb find v(xcmp.xb) at=$&tc
let dmv = (va - vb)*1000
let fl = floor(0.9*abs(f)/half)
let fbl = floor(0.9*abs(fb)/half)
let zl = floor(0.9*abs(z)/half)
let zbl = floor(0.9*abs(zb)/half)
let tl = 99
meas tran tl when split=$&half rise=1 from=$&tc
let tln = (tl - tc)*1e9
echo "1.23 $&fl $&fbl $&zl $&zbl $&ql $&tln $&dmv"
let tc = 21n + tcmp
let tr = tc + 0.15n
let tz = tc - 0.2n
meas tran f find v(flag) at=$&tr
meas tran fb find v(flag_b) at=$&tr
let tq = tc + 0.5n
meas tran q find v(flag) at=$&tq
let ql = floor(0.9*abs(q)/half)
meas tran z find v(flag) at=$&tz
meas tran zb find v(flag_b) at=$&tz
meas tran va find v(xcmp.xa) at=$&tc
meas tran vb find v(xcmp.xb) at=$&tc
let dmv = (va - vb)*1000
let fl = floor(0.9*abs(f)/half)
let fbl = floor(0.9*abs(fb)/half)
let zl = floor(0.9*abs(z)/half)
let zbl = floor(0.9*abs(zb)/half)
let tl = 99
meas tran tl when split=$&half rise=1 from=$&tc
let tln = (tl - tc)*1e9
echo "1.27 $&fl $&fbl $&zl $&zbl $&ql $&tln $&dmv"
.endc

.end
