* Track-and-hold with a 31 MHz full-scale sine
.include $ROOT/netlist/track_hold.sp

* supply and 250 MHz track phases with 50 ps edges
vsup vdd 0 {vdd}
vtrk trk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vtrkb trkb 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)

* 0.64 V peak-to-peak differential at 0.8 V common mode, from 50 ohm per side
vsp srcp 0 sin(0.8 0.16 31e6)
vsn srcn 0 sin(0.8 -0.16 31e6)
rsp srcp vinp 50
rsn srcn vinn 50
xth vdd 0 vinp vinn trk trkb holdp holdn track_hold

* preamp gate load
clp holdp 0 0.6p
cln holdn 0 0.6p

.ic v(holdp)=0.8 v(holdn)=0.8 v(vinp)=0.8 v(vinn)=0.8
.save v(srcp) v(srcn) v(holdp) v(holdn)

.control
tran 5p 108n 0 10p uic
linearize
let source = v(srcp) - v(srcn)
let held = v(holdp) - v(holdn)
let slope = deriv(source)
let errors = vector(25)
let slopes = vector(25)

* compare each held value 1 ns into hold with the source at its sampling edge
let worst = 0
let total = 0
let k = 2
while k < 27
  let edge = (3.025n + 4n * (k - 1)) / 5p
  let late = edge + 1n / 5p
  let error = held[late] - source[edge]
  let total = total + error
  let errors[k - 2] = error
  let slopes[k - 2] = slope[edge]
  if abs(error) > worst
    let worst = abs(error)
  end
  let k = k + 1
end

* split the error into a fixed delay and a residual
let delay = -mean(errors * slopes) / mean(slopes * slopes)
let residual = vecmax(abs(errors + slopes * delay))
echo run: 25 samples from the third sampling edge
let held_error_max_mv = worst * 1e3
let held_error_mean_mv = total / 25 * 1e3
let held_error_max_lsb = worst / 40m
let delay_ps = delay * 1e12
let residual_max_mv = residual * 1e3
print held_error_max_mv held_error_mean_mv held_error_max_lsb delay_ps residual_max_mv
.endc
.end
