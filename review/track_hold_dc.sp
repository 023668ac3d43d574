* Track-and-hold bandwidth and pedestal
.param vin=0.8
.param dstep=10m
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/track_hold.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp

* supply and clock, 250 MHz with a long fifth track phase for the step
vsup vdd 0 {vdd}
vtrk trk 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0 9n 0 9.05n {vdd} 11n {vdd} 11.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd} 23n {vdd} 23.05n 0)
vtrkb trkb 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0 23n 0 23.05n {vdd})

* inputs from 50 ohm, small differential step late in the long track phase
vsp srcp 0 pwl(0 {vin} 19n {vin} 19.02n {vin+dstep})
vsn srcn 0 pwl(0 {1.6-vin} 19n {1.6-vin} 19.02n {1.6-vin-dstep})
rsp srcp vinp 50
rsn srcn vinn 50
xth vdd 0 vinp vinn trk trkb holdp holdn track_hold

* supply-side bias and references for the preamp loads
xbias vdd 0 nbias pbias bias
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
cwire_holdp holdp 0 40f $ wire load, hold rail across 16 slices
cwire_holdn holdn 0 40f $ wire load, hold rail across 16 slices

* preamp 0 with its tail off, then preamps 1 to 15
xp0 vdd 0 holdp holdn refn refp 0 pbias op0 on0 preamp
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

* output wires, odd preamps sit in the upper slice of a pair
cwire_op1 op1 0 18f $ wire load
cwire_on1 on1 0 18f $ wire load
cwire_op2 op2 0 10f $ wire load
cwire_on2 on2 0 10f $ wire load
cwire_op3 op3 0 18f $ wire load
cwire_on3 on3 0 18f $ wire load
cwire_op4 op4 0 10f $ wire load
cwire_on4 on4 0 10f $ wire load
cwire_op5 op5 0 18f $ wire load
cwire_on5 on5 0 18f $ wire load
cwire_op6 op6 0 10f $ wire load
cwire_on6 on6 0 10f $ wire load
cwire_op7 op7 0 18f $ wire load
cwire_on7 on7 0 18f $ wire load
cwire_op8 op8 0 10f $ wire load
cwire_on8 on8 0 10f $ wire load
cwire_op9 op9 0 18f $ wire load
cwire_on9 on9 0 18f $ wire load
cwire_op10 op10 0 10f $ wire load
cwire_on10 on10 0 10f $ wire load
cwire_op11 op11 0 18f $ wire load
cwire_on11 on11 0 18f $ wire load
cwire_op12 op12 0 10f $ wire load
cwire_on12 on12 0 10f $ wire load
cwire_op13 op13 0 18f $ wire load
cwire_on13 on13 0 18f $ wire load
cwire_op14 op14 0 10f $ wire load
cwire_on14 on14 0 10f $ wire load
cwire_op15 op15 0 18f $ wire load
cwire_on15 on15 0 18f $ wire load

* tap wires to their two preamps
cwire_t1 t1 0 10f $ wire load
cwire_t2 t2 0 10f $ wire load
cwire_t3 t3 0 10f $ wire load
cwire_t4 t4 0 10f $ wire load
cwire_t5 t5 0 10f $ wire load
cwire_t6 t6 0 10f $ wire load
cwire_t7 t7 0 10f $ wire load
cwire_t8 t8 0 10f $ wire load
cwire_t9 t9 0 10f $ wire load
cwire_t10 t10 0 10f $ wire load
cwire_t11 t11 0 10f $ wire load
cwire_t12 t12 0 10f $ wire load
cwire_t13 t13 0 10f $ wire load
cwire_t14 t14 0 10f $ wire load
cwire_t15 t15 0 10f $ wire load


.ic v(holdp)={vin} v(holdn)={1.6-vin} v(vinp)={vin} v(vinn)={1.6-vin}
.save v(vdd) v(holdp) v(holdn) v(vinp) v(vinn) v(xth.gn) v(xth.gp) v(xth.bst) v(xth.neg)

.control
* sweep the input level per side
foreach level 0.60 0.70 0.80 0.90 1.00
  alterparam vin = $level
  reset
  tran 5p 24.5n 0 10p
  linearize
  let steady = time gt 8n
  let hp = v(holdp)
  let hn = v(holdn)
  let i16 = 16n / 5p
  let i24 = 24n / 5p
  let istep = 18.99n / 5p
  let iend = 22.9n / 5p

  * read the pedestal 1 ns into the fourth hold phase and after the step
  let pedestal_p = hp[i16] - v(vinp)[i16]
  let pedestal_n = hn[i16] - v(vinn)[i16]
  let pedestal_after_step_mv = ((hp[i24] - hn[i24]) - (v(vinp)[i24] - v(vinn)[i24])) * 1e3
  let pedestal_diff = (hp[i16] - hn[i16]) - (v(vinp)[i16] - v(vinn)[i16])

  * time the 63% point of the step response
  let target = hp[istep] + 0.632 * (hp[iend] - hp[istep])
  let above = (hp ge target) * (time gt 19.01n)
  let t63 = vecmin(time + 1 - above)
  if t63 > 0.5
    echo error: hold node did not settle at $level V
  end
  let tau_ns = (t63 - 19.01n) * 1e9
  let bw_mhz = 1e3 / (2 * pi * tau_ns)
  let settle_left_mv = (v(vinp)[iend] - hp[iend]) * 1e3

  * check the boosted gate levels, cycle two against cycle six, and their peaks
  let gn_track = v(xth.gn)[iend]
  let gp_track = v(xth.gp)[iend]
  let gn_second = v(xth.gn)[(6.9n / 5p)]
  let gp_second = v(xth.gp)[(6.9n / 5p)]
  let nmos_gate_peak = vecmax(v(xth.gn) * steady)
  let boost_node_peak = vecmax(v(xth.bst) * steady)
  let gp_min = vecmin(v(xth.gp) * steady)
  let neg_min = vecmin(v(xth.neg) * steady)
  let pmos_gate_bulk = v(vdd)[0] - gp_min
  let neg_node_span = v(vdd)[0] - neg_min

  let pedestal_p_mv = pedestal_p * 1e3
  let pedestal_n_mv = pedestal_n * 1e3
  let pedestal_diff_mv = pedestal_diff * 1e3
  echo run: input $level V per side
  print tau_ns bw_mhz settle_left_mv pedestal_p_mv pedestal_n_mv pedestal_diff_mv pedestal_after_step_mv
  print gn_second gn_track gp_second gp_track nmos_gate_peak pmos_gate_bulk neg_node_span boost_node_peak
end
.endc
.end
