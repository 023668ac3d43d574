* Bias loop supply step
.include $ROOT/netlist/bias.sp

* supply steps up by 5% in 100 ps once the loop has settled
vsup vdd 0 pwl(0 {vdd} 2u {vdd} 2.0001u {1.05*vdd})
xbias vdd 0 nbias pbias bias

* gate loads of the tails and sources
cnload nbias 0 6.2p
cpload pbias vdd 13.3p

.save @n.xbias.xnout1.nsg13_lv_nmos[ids]

.control
tran 1n 5u 0 1n
let id = @n.xbias.xnout1.nsg13_lv_nmos[ids]
meas tran before find @n.xbias.xnout1.nsg13_lv_nmos[ids] at=1.99u
meas tran after find @n.xbias.xnout1.nsg13_lv_nmos[ids] at=4.99u
if before < 2u
  echo error: bias did not start before the step
  quit 1
end

* overshoot past the final value, against the change; a ringing loop shows it
let change = after - before
let rest = time gt 2.0001u
let direction = change / abs(change)
let peak = vecmax((id - after) * rest * direction)
let overshoot_pct = 100 * peak / abs(change)

* last time outside 1% of the final current change
let outside = (abs(id - after) gt 0.01 * abs(change)) * rest
let settle_ns = (vecmax(outside * time) - 2.0001u) * 1e9
let step_change_pct = 100 * change / before
echo run: unit current $&before A before the step, $&after A after
print step_change_pct overshoot_pct settle_ns
.endc
.end
