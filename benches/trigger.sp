pigeon-chirp burst against the trigger's edge rate and its minimum high and low times
.include ../netlist/pigeon_chirp.spice
.include trim.spice

* code 3 after the trim row: its tosc is the longest, so the ring runs longest before the second burst
.param bank_code = 3

.param vdd = 1.2
.param first = 3n

* minimum trigger high and low times at the pin, recorded in results/trigger/results.txt
* tosc falls with trig, so a short high time ends the ring early: at 1.0 ns tosc still outlasts en's clear by
* 208 ps at slow_1p08V_m40C, the least of the four corners, and the ring's shorter run leaves the header
* closer to rest for the second burst
.param high_time = 1.0n
.param low_time = 2.0n

* slow edge of a microcontroller pin, 2 ns from 10 to 90 %, and its output resistance
.param slow_ramp = 2.5n
.param pin_ohm = 300

.tran 2p {first + 2*high_time + low_time + 2n}

* the harness, once per trigger case, each on its own supply
.subckt board trig out
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.5
vd1 d1_src 0 {d1_level}
rd1 d1_src d1 1k
vd2 d2_src 0 {d2_level}
rd2 d2_src d2 1k
vctrl vctrl_src 0 {vctrl_volts}
rctrl vctrl_src vctrl 10k
xdut trig d1 d2 vctrl out vdd 0 pigeon_chirp
cpad out 0 100f
rload out 0 50
.ends board

* reference: the kit buffer with 100 ps source edges
vdrive vdd_drive 0 {vdd}
vreference_drive reference_drive 0 pulse(0 {vdd} {first} 100p 100p 2.4n 100n)
xreference_buffer reference_trig reference_drive vdd_drive 0 sg13g2_buf_2
xreference reference_trig reference_out board

* slow edges straight onto the pin
vslow_drive slow_drive 0 pulse(0 {vdd} {first} {slow_ramp} {slow_ramp} 2.4n 100n)
rslow slow_drive slow_trig {pin_ohm}
xslow slow_trig slow_out board

* two triggers at the minimum high time, the minimum low time apart
vshort_drive short_drive 0 pulse(0 {vdd} {first} 100p 100p {high_time - 100p} {high_time + low_time} 2)
xshort_buffer short_trig short_drive vdd_drive 0 sg13g2_buf_2
xshort short_trig short_out board

.save v(reference_out) v(reference_trig) v(xreference.vdd) v(xreference.xdut.drv) v(xreference.xdut.tosc)
+ v(xreference.xdut.xcore.osc) v(xreference.xdut.xcore.en) v(xreference.xdut.xcore.n1) v(xreference.xdut.xcore.n2)
+ v(slow_out) v(slow_trig) v(xslow.vdd) v(xslow.xdut.drv) v(xslow.xdut.tosc)
+ v(xslow.xdut.xcore.osc) v(xslow.xdut.xcore.en) v(xslow.xdut.xcore.n1) v(xslow.xdut.xcore.n2)
+ v(short_out) v(short_trig) v(xshort.vdd) v(xshort.xdut.drv) v(xshort.xdut.tosc)
+ v(xshort.xdut.xcore.osc) v(xshort.xdut.xcore.en) v(xshort.xdut.xcore.n1) v(xshort.xdut.xcore.n2)

.control
run
set wr_singlescale
set wr_vecnames
foreach case reference slow short
  let out = v({$case}_out)
  let trig = v({$case}_trig)
  let drv = v(x{$case}.xdut.drv)
  let vddi = v(x{$case}.vdd)
  let tosc = v(x{$case}.xdut.tosc)
  let osc = v(x{$case}.xdut.xcore.osc)
  let en = v(x{$case}.xdut.xcore.en)
  let n1 = v(x{$case}.xdut.xcore.n1)
  let n2 = v(x{$case}.xdut.xcore.n2)
  wrdata trigger_{$case}.txt out trig drv vddi tosc osc en n1 n2
end
.endc
.end
