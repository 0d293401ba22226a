pigeon-chirp single burst into 50 ohm
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
vtrig trig_drive 0 pulse(0 {vdd} 3n 100p 100p 2.4n 100n)

.tran 2p 8n
.save v(out) v(trig) v(xdut.drv) v(vdd) v(xdut.tosc) v(xdut.xcore.osc)

* ring swing, so a stalled ring cannot pass on the filter's ringing alone
.meas tran osc_swing_v pp v(xdut.xcore.osc) from=3n to=4.5n

.control
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let trig = v(trig)
let drv = v(xdut.drv)
let vddi = v(vdd)
let tosc = v(xdut.tosc)
wrdata pulse.txt out trig drv vddi tosc
.endc
.end
