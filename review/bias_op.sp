* Bias operating point
.include $ROOT/netlist/bias.sp

vsup vdd 0 {vdd}
xbias vdd 0 nbias pbias bias

* gate loads of the tails and sources
cnload nbias 0 6.2p
cpload pbias vdd 13.3p

.control
op
echo run: operating point
let unit_current_ua = @n.xbias.xnout1.nsg13_lv_nmos[ids] * 1e6
let pmos_unit_current_ua = @n.xbias.xpout1.nsg13_lv_pmos[ids] * 1e6
let supply_current_ua = -i(vsup) * 1e6
let nbias_v = v(nbias)
let pbias_v = v(pbias)
let resistor_kohm = v(xbias.src) / @n.xbias.xnbig.nsg13_lv_nmos[ids] / 1e3
let gm_times_r = @n.xbias.xnout1.nsg13_lv_nmos[gm] * resistor_kohm * 1e3
let inject_na = @n.xbias.xninject.nsg13_lv_nmos[ids] * 1e9
let sense_v = v(xbias.sense)
let pullup_ua = @n.xbias.xpweak.nsg13_lv_pmos[ids] * 1e6
print unit_current_ua pmos_unit_current_ua supply_current_ua nbias_v pbias_v
print resistor_kohm gm_times_r inject_na sense_v pullup_ua
.endc
.end
