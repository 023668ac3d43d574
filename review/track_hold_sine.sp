* Track-and-hold FFT at 100 MHz
.include $ROOT/netlist/bias.sp
.include $ROOT/netlist/track_hold.sp
.include $ROOT/netlist/ladder.sp
.include $ROOT/netlist/preamp.sp
.include $ROOT/netlist/window.sp

* supply and 250 MHz track phases with 50 ps edges, sampling edges at 3.025 ns and every 4 ns after
vsup vdd 0 {vdd}
vtrk trk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vtrkb trkb 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)

* full-scale sine, 0.64 V peak-to-peak differential at 0.8 V common mode, from 50 ohm per side
* The input is 25 cycles in 64 samples (97.66 MHz), so the record is coherent and every harmonic falls in its own bin.
.param fin={25 / 64 * 250e6}
vsp srcp 0 sin(0.8 0.16 {fin})
vsn srcn 0 sin(0.8 -0.16 {fin})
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


.ic v(holdp)=0.8 v(holdn)=0.8 v(vinp)=0.8 v(vinn)=0.8
.save v(srcp) v(srcn) v(holdp) v(holdn)

.control
tran 5p 270n 0 10p
linearize
let source = v(srcp) - v(srcn)
let held = v(holdp) - v(holdn)

* read 64 held values 0.9 ns into hold, from the fourth sampling edge on
* 0.9 ns is the latest CMP of the corners, so each value is the one the comparators see.
let count = 64
let samples = vector(64)
let inputs = vector(64)
let k = 0
while k < count
  let edge = (3.025n + 4n * (k + 3)) / 5p
  let late = edge + 0.9n / 5p
  let samples[k] = held[late]
  let inputs[k] = source[edge]
  let k = k + 1
end

* DFT of the held record, bins 1 to 32
let index = vector(64)
let power = vector(33) * 0
let bin = 1
while bin < 33
  let phase = 2 * pi * bin * index / count
  let re = mean(samples * cos(phase)) * 2
  let im = mean(samples * sin(phase)) * 2
  let power[bin] = (re * re + im * im) / 2
  let bin = bin + 1
end
let power[32] = power[32] / 2

* signal, second and third harmonic (aliased to bins 14 and 11), everything else
let signal = power[25]
let hd2 = power[14]
let hd3 = power[11]
let rest = mean(power) * 33 - signal
let amplitude_mv = sqrt(2 * signal) * 1e3
let hd2_dbc = 10 * log10(hd2 / signal)
let hd3_dbc = 10 * log10(hd3 / signal)
let hd3_rms_mv = sqrt(hd3) * 1e3
let hd3_rms_lsb = sqrt(hd3) / 40m
let sndr_db = 10 * log10(signal / rest)
let spur = vecmax(power * (index[0,32] ne 25))
let sfdr_db = 10 * log10(signal / spur)

* gain and delay of the fundamental against the source samples
let rs = mean(inputs * cos(2 * pi * 25 * index / count)) * 2
let is = mean(inputs * sin(2 * pi * 25 * index / count)) * 2
let rh = mean(samples * cos(2 * pi * 25 * index / count)) * 2
let ih = mean(samples * sin(2 * pi * 25 * index / count)) * 2
let gain_db = 10 * log10((rh * rh + ih * ih) / (rs * rs + is * is))
let error = samples - inputs
let held_error_max_mv = vecmax(abs(error)) * 1e3
echo run: 64 held values 0.9 ns into hold, input at 97.66 MHz
echo "amplitude_mv = $&amplitude_mv"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "hd3_rms_mv = $&hd3_rms_mv"
echo "hd3_rms_lsb = $&hd3_rms_lsb"
echo "sfdr_db = $&sfdr_db"
echo "sndr_db = $&sndr_db"
echo "gain_db = $&gain_db"
echo "held_error_max_mv = $&held_error_max_mv"
.endc
.end
