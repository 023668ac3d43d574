* Track-and-hold bandwidth and pedestal
.param vin=0.8
.param dstep=10m
.include $ROOT/netlist/track_hold.sp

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

* preamp gate load
clp holdp 0 0.6p
cln holdn 0 0.6p

.ic v(holdp)={vin} v(holdn)={1.6-vin} v(vinp)={vin} v(vinn)={1.6-vin}
.save v(vdd) v(holdp) v(holdn) v(vinp) v(vinn) v(xth.gn) v(xth.gp) v(xth.bst) v(xth.neg)

.control
* sweep the input level per side
foreach level 0.60 0.70 0.80 0.90 1.00
  alterparam vin = $level
  reset
  tran 5p 24.5n 0 10p uic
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
