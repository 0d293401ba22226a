.subckt buffer osc tosc drv fb vdd vss

* stage one, gated like the ring
xs1n s1 osc vb vss sg13_lv_nmos w=24u l=0.13u ng=12      ; fanout near two from the ring, drives stage two
xs1p s1 osc vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24     ; twice the nmos for a mid-rail self-bias
xs1f vb tosc vss vss sg13_lv_nmos w=72u l=0.13u ng=36    ; footer, little drop at stage one current
xs1k vb tosc vdd vdd sg13_lv_pmos w=2u l=0.13u           ; precharges the footer node like the ring's
xs1u s1 tosc vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4      ; holds s1 at vdd in idle, so rf carries no current
xrf s1 fb vss rppd w=0.5u l=20u b=0                      ; about 10 kohm, light load on the ring

* stage two, trip point raised for a one-third low duty
xs2n drv s1 vss vss sg13_lv_nmos w=80u l=0.13u ng=40     ; pulls drv low through the filter
xs2p drv s1 vdd vdd sg13_lv_pmos w=240u l=0.13u ng=120   ; three times the nmos lifts the trip point

* wire loads
xcws1 s1 vss cparasitic c=6f
xcwb vb vss cparasitic c=6f
xcwd drv vss cparasitic c=10f
.ends buffer
