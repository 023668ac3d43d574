* Held value after full-scale steps and FFT of the held samples
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/track_hold.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp

* supply, bias and references
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias bias
vrefp refp 0 0.96
vrefn refn 0 0.64
xladder vdd 0 refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* track phases at 250 MHz with 50 ps edges, sampling edges at 3.025 ns + 4 ns k
vtrk trk 0 pulse({vdd} 0 3n 50p 50p 1.95n 4n)
vtrkb trkb 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)

* held levels -310, -310, +45, +45, +310, -45, -45 mV, each changed in the hold phase before its track
* A 101.5625 MHz sine at -0.5 dBFS follows from 28 ns, coherent with 32 samples (13 cycles).
vstep dd 0 pwl(0 -0.31 8.02n -0.31 8.07n 0.045 16.02n 0.045 16.07n 0.31 20.02n 0.31 20.07n -0.045 28n -0.045 28.05n 0)
vsine sn 0 sin(0 0.3021 101.5625e6 28.05n)
esp srcp 0 vol='0.8 + (v(dd) + v(sn)) / 2'
esn srcn 0 vol='0.8 - (v(dd) + v(sn)) / 2'
rsp srcp vinp 50
rsn srcn vinn 50
xth vdd 0 vinp vinn trk trkb holdp holdn track_hold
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

.save v(holdp) v(holdn) v(srcp) v(srcn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(op9) v(on9) v(op7) v(on7)

.control
tran 5p 164n 0 20p
let held = v(holdp) - v(holdn)
let source = v(srcp) - v(srcn)
let strobe = 0.9e-9

* held value at the strobe after a full-scale step against the same level held twice
let edges = vector(4)
let edges[0] = 11.025e-9
let edges[1] = 15.025e-9
let edges[2] = 23.025e-9
let edges[3] = 27.025e-9
let values = vector(4)
let k = 0
while k < 4
  let at = edges[k] + strobe
  meas tran hv find held at=$&at
  let values[k] = hv
  let k = k + 1
end
let droop_up_mv = (values[0] - values[1]) * 1e3
let droop_down_mv = (values[2] - values[3]) * 1e3
let level_up_mv = values[1] * 1e3
let level_down_mv = values[3] * 1e3

* taps at the strobe after each step against the steady sample
let tap_up = 0
let tap_down = 0
let at0 = edges[0] + strobe
let at1 = edges[1] + strobe
let at2 = edges[2] + strobe
let at3 = edges[3] + strobe
foreach tap t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
  meas tran ta find v($tap) at=$&at0
  meas tran tb find v($tap) at=$&at1
  meas tran tc find v($tap) at=$&at2
  meas tran td find v($tap) at=$&at3
  if abs(ta - tb) > tap_up
    let tap_up = abs(ta - tb)
  end
  if abs(tc - td) > tap_down
    let tap_down = abs(tc - td)
  end
end
let tap_up_mv = tap_up * 1e3
let tap_down_mv = tap_down * 1e3
echo "level_up_mv = $&level_up_mv"
echo "droop_up_mv = $&droop_up_mv"
echo "tap_error_up_mv = $&tap_up_mv"
echo "level_down_mv = $&level_down_mv"
echo "droop_down_mv = $&droop_down_mv"
echo "tap_error_down_mv = $&tap_down_mv"

* 32 held samples at the strobe, from the tenth sampling edge
let n = 32
let cycles = 13
let samples = vector(32)
let k = 0
while k < 32
  let at = 39.025e-9 + 4e-9 * k + strobe
  meas tran hv find held at=$&at
  let samples[k] = hv
  let k = k + 1
end

* DFT at the signal bin and its third harmonic, the rest is noise and distortion
let index = vector(32)
let mean_value = mean(samples)
let centred = samples - mean_value
let phase = 2 * pi * cycles * index / n
let a1 = 2 * mean(centred * cos(phase))
let b1 = 2 * mean(centred * sin(phase))
let phase3 = 3 * phase
let a3 = 2 * mean(centred * cos(phase3))
let b3 = 2 * mean(centred * sin(phase3))
let signal_mv = sqrt(a1 * a1 + b1 * b1) * 1e3
let hd3_mv = sqrt(a3 * a3 + b3 * b3) * 1e3
let fit = a1 * cos(phase) + b1 * sin(phase)
let residual = centred - fit
let sndr_db = 10 * log10((signal_mv * signal_mv / 2e6) / mean(residual * residual))
echo "signal_amplitude_mv = $&signal_mv"
echo "hd3_mv = $&hd3_mv"
echo "sndr_db = $&sndr_db"
.endc
.end
