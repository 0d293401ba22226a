pigeon-chirp enabling pulse width over the bank codes
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
.param period = 5n
.param first = 3n
.param wake_edge = {first + 3.5*period + 2u}

* four triggers at 200 MHz, then one after 2 us of idle
vtrain trig_drive wake_drive pulse(0 {vdd} {first} 100p 100p {period/2 - 100p} {period} 4)
vwake wake_drive 0 pulse(0 {vdd} {wake_edge} 100p 100p {period/2 - 100p} 10u)

* error control resolves the pulses, and the idle span takes steps of up to 50 ns
.tran 1n {wake_edge + 3n} 0 50n
.options klu
.save v(xdut.tosc) v(trig_drive) v(vdd_pin) v(xdut.drv) v(xdut.xcore.en)

* spans of the two measured triggers, each from 1 ns before it
.csparam train_fine = {first + 3*period - 1n}
.csparam train_done = {first + 4*period}
.csparam wake_fine = {wake_edge - 1n}

.control
setplot const
let width_train = vector(4)
let width_idle = vector(4)
let fine = $reltol
let coarse = 10 * fine

foreach code 0 1 2 3
  let d1_bit = $code - 2 * floor($code / 2)
  let d2_bit = floor($code / 2)
  alterparam d1_level = {vdd * $&d1_bit}
  alterparam d2_level = {vdd * $&d2_bit}
  reset

  * the three leading triggers and the idle span only set the history, so they run at ten times the reltol
  option reltol=$&coarse
  stop when time = $&train_fine
  run
  delete all
  option reltol=$&fine
  stop when time = $&train_done
  resume
  delete all
  option reltol=$&coarse
  stop when time = $&wake_fine
  resume
  delete all
  option reltol=$&fine
  resume

  * widths of the 4th train pulse and of the pulse after idle
  * each must rise before its own trigger falls, and a width left at -1 was not measured
  let const.width_train[$code] = -1
  let const.width_idle[$code] = -1
  let half = v(vdd_pin)[0] / 2
  meas tran edge_train when v(trig_drive)=$&half rise=4
  meas tran edge_idle when v(trig_drive)=$&half rise=5
  meas tran tosc_rise_train when v(xdut.tosc)=$&half td=$&edge_train rise=1
  meas tran tosc_train trig v(xdut.tosc) val=$&half td=$&edge_train rise=1 targ v(xdut.tosc) val=$&half td=$&edge_train fall=1
  meas tran tosc_rise_idle when v(xdut.tosc)=$&half td=$&edge_idle rise=1
  meas tran tosc_idle trig v(xdut.tosc) val=$&half td=$&edge_idle rise=1 targ v(xdut.tosc) val=$&half td=$&edge_idle fall=1
  if tosc_rise_train < edge_train + 2n
    let const.width_train[$code] = 1e12 * tosc_train
    let train_ps = 1e12 * tosc_train
    echo width_train_{$code}_ps = $&train_ps
  else
    echo bank.sp: no tosc pulse on the 4th train trigger at code $code
  end
  if tosc_rise_idle < edge_idle + 2n
    let const.width_idle[$code] = 1e12 * tosc_idle
    let idle_ps = 1e12 * tosc_idle
    echo width_idle_{$code}_ps = $&idle_ps
  else
    echo bank.sp: no tosc pulse on the trigger after idle at code $code
  end

  * drv pulses within tosc and the 200 ps after it, and tosc's margin over en's clear, after idle
  meas tran tosc_fall_idle when v(xdut.tosc)=$&half td=$&edge_idle fall=1
  let window_end = tosc_fall_idle + 200p
  let pulses = 0
  foreach count 1 2 3
    let drv_rise = window_end + 1
    meas tran drv_rise when v(xdut.drv)=$&half td=$&tosc_rise_idle rise=$count
    if drv_rise < window_end
      let pulses = $count
    end
  end
  echo drv_pulses_{$code} = $&pulses
  let en_fall = window_end + 1
  meas tran en_fall when v(xdut.xcore.en)=$&half td=$&tosc_rise_idle fall=1
  if en_fall < window_end
    let margin_ps = 1e12 * (tosc_fall_idle - en_fall)
    echo tosc_margin_{$code}_ps = $&margin_ps
  else
    echo bank.sp: en does not fall within tosc and the 200 ps after it at code $code
  end
end

setplot const
let steps = vector(6)
let steps[0] = width_train[1] - width_train[0]
let steps[1] = width_train[2] - width_train[1]
let steps[2] = width_train[3] - width_train[2]
let steps[3] = width_idle[1] - width_idle[0]
let steps[4] = width_idle[2] - width_idle[1]
let steps[5] = width_idle[3] - width_idle[2]
let min_step = vecmin(steps)
if vecmin(width_train) > 0 and vecmin(width_idle) > 0
  echo min_step_ps = $&min_step
else
  echo bank.sp: a tosc pulse is missing, so min_step_ps is not printed
end
.endc
.end
