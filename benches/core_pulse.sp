pigeon-chirp core alone into the filter and 50 ohm
.include ../netlist/filter.spice
.include ../netlist/decap.spice
.include trim.spice

.param vdd = 1.2

* supply through the bond wire, decoupled on chip
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.5
xdecap vdd 0 decap

* enabling pulse of the trim row's width from a kit buffer
vtosc tosc_drive 0 pulse(0 {vdd} 3n 100p 100p {tosc_width} 100n)
xdrive tosc tosc_drive vdd 0 sg13g2_buf_8

* tuning through its source resistance
vctrl vctrl_src 0 {vctrl_volts}
rctrl vctrl_src vctrl 10k

xcore tosc vctrl drv vdd 0 core
xfilter drv out 0 filter
cpad out 0 100f
rload out 0 50

.tran 2p 8n
.save v(out) v(tosc_drive) v(drv) v(vdd) v(tosc) v(xcore.osc) v(xcore.en) v(xcore.n1) v(xcore.n2)
+ v(xcore.xbuffer_s1)

.control
run
set wr_singlescale
set wr_vecnames
let out = v(out)
let trig = v(tosc_drive)
let drv = v(drv)
let vddi = v(vdd)
let tosc = v(tosc)
let osc = v(xcore.osc)
let en = v(xcore.en)
let n1 = v(xcore.n1)
let n2 = v(xcore.n2)
* stage one's output, named as the extraction of the drawn core names it
let s1 = v(xcore.xbuffer_s1)
wrdata pulse.txt out trig drv vddi tosc osc en n1 n2 s1
.endc
.end
