.subckt trigger_input trig trig_sharp vdd vss

* input inverter, small gate on the pin
xi1n trig_b trig vss vss sg13_lv_nmos w=0.6u l=0.13u    ; about 2 fF seen from the pin
xi1p trig_b trig vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* driver into the glitch generator's two input inverters
xi2n trig_sharp trig_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; fanout near seven on each side
xi2p trig_sharp trig_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* wire loads
xcwb trig_b vss cparasitic c=1f
.ends trigger_input
