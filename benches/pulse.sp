pigeon-chirp single burst into 50 ohm
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
vtrig trig_drive 0 pulse(0 {vdd} 1n 100p 100p 2.4n 100n)

.tran 2p 6n
.save v(out) v(trig) v(xdut.drv) v(vdd) v(xdut.tosc) v(xdut.xcore.osc) v(xdut.xcore.en)
+ v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.xbuffer_s1)

.control
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let trig = v(trig)
let drv = v(xdut.drv)
let vddi = v(vdd)
let tosc = v(xdut.tosc)
let osc = v(xdut.xcore.osc)
let en = v(xdut.xcore.en)
let n1 = v(xdut.xcore.n1)
let n2 = v(xdut.xcore.n2)
* stage one's output, named as the extraction of the drawn core names it
let s1 = v(xdut.xcore.xbuffer_s1)
wrdata pulse.txt out trig drv vddi tosc osc en n1 n2 s1
.endc
.end
