.subckt ring tosc vctrl osc vdd vss

* ring stages on vr and the footer node vg
xm1n n1 osc vg vss sg13_lv_nmos w=12u l=0.13u ng=6       ; sized for drive, rosc sets the tuning
xm1p n1 osc vr vdd sg13_lv_pmos w=24u l=0.13u ng=12      ; twice the nmos width for a mid-rail trip
xm2n n2 n1 vg vss sg13_lv_nmos w=12u l=0.13u ng=6        ; equal stages keep the duty near half
xm2p n2 n1 vr vdd sg13_lv_pmos w=24u l=0.13u ng=12
xm3n osc n2 vg vss sg13_lv_nmos w=12u l=0.13u ng=6       ; also drives the buffer input and rf
xm3p osc n2 vr vdd sg13_lv_pmos w=24u l=0.13u ng=12
xrosc2 n1 n2 vss rppd w=0.5u l=15u b=0                   ; about 8 kohm, well above the stage output resistance
xrosc3 n2 osc vss rppd w=0.5u l=15u b=0                  ; matched to rosc2

* enable
xm4 vg tosc vss vss sg13_lv_nmos w=48u l=0.13u ng=24     ; footer, small drop at the ring current
xm7 vg tosc vdd vdd sg13_lv_pmos w=2u l=0.13u            ; precharges the footer node, so no burst inherits the last one
xm5 n1 tosc_late vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; holds n1 high against stage one until released

* m5 releases n1 only once n2 has fallen, so the ring starts from one defined edge
xd1n tosc_b tosc vss vss sg13_lv_nmos w=1u l=0.13u       ; light load on tosc
xd1p tosc_b tosc vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2n tosc_late tosc_b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; drives the gate of m5
xd2p tosc_late tosc_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* tuned header
xm6 vr vgate vdd vdd sg13_lv_pmos w=72u l=0.13u ng=36    ; sets ring current over vctrl
xm6f vr vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4       ; keeps vr defined at vctrl = vdd
xrg vctrl vgate vss rppd w=0.5u l=20u b=0                ; about 10 kohm with cg filters the gate
xcg vdd vgate cap_cmim w=8u l=8u                         ; about 100 fF, holds vgs against supply ripple

* wire loads
xcw1 n1 vss cparasitic c=4f
xcw2 n2 vss cparasitic c=4f
xcw3 osc vss cparasitic c=4f
xcwr vr vss cparasitic c=6f
xcwg vg vss cparasitic c=6f
.ends ring
