pigeon-chirp idle supply current after a burst
.include ../netlist/pigeon_chirp.spice
.include trim.spice
.include harness.inc

.param vdd = 1.2
.param first = 3n
.param idle_start = 10n
vtrig trig_drive 0 pulse(0 {vdd} {first} 100p 100p 4.9n 10u)

* the coarse step serves the idle span; error control resolves the burst
.tran 1n {idle_start + 1.1u}
.save i(vsupply) v(xdut.xcore.osc)
.meas tran idd_ua avg par('-1e6 * i(vsupply)') from={idle_start + 1u} to={idle_start + 1.1u}
.meas tran osc_idle_v avg v(xdut.xcore.osc) from={idle_start + 1u} to={idle_start + 1.1u}
.end
