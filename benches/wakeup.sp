pigeon-chirp first pulse after idle against a steady 200 MHz train
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
.param period = 5n
.param train_count = 8
.param idle = 2u
.param wake_time = {3n + train_count * period + idle}

* train, then one trigger after the idle span
vtrain trig_drive wake_drive pulse(0 {vdd} 3n 100p 100p 2.4n {period} {train_count})
vwake wake_drive 0 pulse(0 {vdd} {wake_time} 100p 100p 2.4n {period} 1)

* the step is left to error control, so the idle span runs coarse, and trtol is tightened
* because the default moves late crossings of a burst by several ps against a 1 ps step
.options trtol=0.3
.tran 1n {wake_time + 7n}
.save v(out) v(trig) v(vdd) v(xdut.xcore.xring_xheader_vgate)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
let out = v(out)
let trig = v(trig)
let vddi = v(vdd)
let vgate = v(xdut.xcore.xring_xheader_vgate)
wrdata wakeup.txt out trig vddi vgate
.endc
.end
