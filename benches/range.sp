pigeon-chirp single burst over the tuning range
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
vtrig trig_drive 0 pulse(0 {vdd} 1n 100p 100p 2.4n 100n)

* vctrl as a share of the supply and the bank code in place of the corner's trim row
.param vctrl_share = 1
.param range_code = 0
.param vctrl_volts = {vctrl_share * vdd}
.param bank_code = {range_code}

.tran 2p 6n
.save v(out) v(trig) v(xdut.drv) v(vdd) v(xdut.tosc) v(xdut.xcore.osc) v(xdut.xcore.en)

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
wrdata range.txt out trig drv vddi tosc osc en
.endc
.end
