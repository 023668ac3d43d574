* Bias start-up from supply ramps
.include $ROOT/netlist/bias.sp

* supply ramp, set per run
vsup vdd 0 pwl(0 0 {tramp} {vdd})
xbias vdd 0 nbias pbias bias

* gate loads of the tails and sources on NBIAS and PBIAS, 416 and 272 units
cnload nbias 0 6.2p
cpload pbias vdd 13.3p

.save @n.xbias.xnout1.nsg13_lv_nmos[ids]

.control
* set up the fast and the slow ramp
let worst = 0
let ramps = vector(2)
let ramps[0] = 10n
let ramps[1] = 100u
let steps = vector(2)
let steps[0] = 50p
let steps[1] = 5n
let spans = vector(2)
let spans[0] = 3u
let spans[1] = 3u
let ok = 1
let k = 0
while k < 2

  * run one ramp with its own fixed maximum step
  let tend = ramps[k]
  let tstop = tend + spans[k]
  let tmax = steps[k]
  alterparam tramp = $&tend
  reset
  echo run: supply ramp $&tend s
  tran $&tmax $&tstop 0 $&tmax

  * reject a bias that did not start or still drifts
  let id = @n.xbias.xnout1.nsg13_lv_nmos[ids]
  let final = id[length(id) - 1]
  let late = time gt (tstop - 1u)
  let spread = (vecmax(id * late) - vecmin(id + 1 - late)) / final
  if final < 2u
    echo error: bias did not start after the $&tend s ramp, diode current $&final A
    let ok = 0
  end
  if spread > 0.005
    echo error: bias current still moving at the end of the $&tend s ramp run
    let ok = 0
  end

  * find the last time outside 5% of the settled current after the ramp
  let outside = (abs(id / final - 1) gt 0.05) * (time gt tend)
  let last = vecmax(outside * time)
  let settle = last - tend
  if settle < 0
    let settle = 0
  end
  echo run: settled diode current $&final A, settling $&settle s
  if settle > worst
    let worst = settle
  end
  let k = k + 1
end

* report the worse ramp only when both runs were sound
if ok > 0
  let startup_ns = worst * 1e9
  print startup_ns
end
.endc
.param tramp=10n
.end
