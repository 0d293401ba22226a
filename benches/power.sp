pigeon-chirp average supply power at 100 MHz
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
.param period = 10n
.param first = 5n
vtrig trig_drive 0 pulse(0 {vdd} {first} 100p 100p {period/2 - 100p} {period})

* ten periods from 1 ns before the first trigger, ending with the run
.tran 10p {first - 1n + 10*period}
.save v(vdd_pin) i(vsupply)
.meas tran power_mw avg par('-1e3 * v(vdd_pin) * i(vsupply)') from={first - 1n} to={first - 1n + 10*period}
.end
