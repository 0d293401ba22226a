.subckt buffer osc en drv fb vdd vss

* stage one, switched on by en for one ring period
xs1n s1 osc vb vss sg13_lv_nmos w=48u l=0.13u ng=24      ; low trip, so a starved osc high still pulls s1 down
xs1p s1 osc vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
xs1f vb en vss vss sg13_lv_nmos w=48u l=0.13u ng=24      ; footer, kept to one stage width for en's load
xs1k vb en vdd vdd sg13_lv_pmos w=1u l=0.13u             ; precharges the footer node between bursts
xs1u s1 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; holds s1 at vdd while off, so rf carries no current
xrf s1 fb vss rppd w=0.5u l=10u b=0                      ; about 5 kohm, loop gain above unity at the fast corner

* stage two, trip point high to widen drv against the buffer's own narrowing
xs2n drv s1 vss vss sg13_lv_nmos w=20u l=0.13u ng=10     ; only returns drv to vss after the pulse
xs2p drv s1 vdd vdd sg13_lv_pmos w=200u l=0.13u ng=100   ; drives the filter through its series resistor
.ends buffer
