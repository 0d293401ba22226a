.subckt ring_stage in out vr vg vdd vss
xn out in vg vss sg13_lv_nmos w=48u l=0.13u ng=24        ; fanout near two with the buffer on osc
xp out in vr vdd sg13_lv_pmos w=96u l=0.13u ng=48        ; twice the nmos for a mid-rail trip
.ends ring_stage

.subckt ring_header vctrl vr vdd vss
xm6 vr vgate vdd vdd sg13_lv_pmos w=288u l=0.13u ng=144  ; three stages' pmos, little drop at vctrl = 0
xm6f vr vss vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; keeps vr defined at vctrl = vdd, small so the fast corner can still be slowed
xrg vctrl vgate vss rppd w=0.5u l=2u b=0                 ; about 1 kohm, low so the gate recharges between bursts from vctrl's own source
xcg vdd vgate cap_cmim w=8u l=8u                         ; about 100 fF, holds vgs against supply ripple
.ends ring_header

.subckt ring tosc vctrl osc n2 vdd vss

* three equal stages on vr and the footer node vg
xstage1 osc n1 vr vg vdd vss ring_stage
xstage2 n1 n2 vr vg vdd vss ring_stage
xstage3 n2 osc vr vg vdd vss ring_stage
xrosc2 n1 n2 vss rppd w=0.5u l=15u b=0                   ; about 8 kohm, well above the stage output resistance
xrosc3 n2 osc vss rppd w=0.5u l=15u b=0                  ; matched to rosc2

* enable
xm4 vg tosc vss vss sg13_lv_nmos w=192u l=0.13u ng=96    ; footer, four stages' nmos
xm7 vg tosc vdd vdd sg13_lv_pmos w=2u l=0.13u            ; precharges the footer node, so no burst inherits the last one
xm5 n1 tosc_late vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; holds n1 high against stage one until released
xm8 n2 tosc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6      ; returns n2 to vdd once tosc falls, not through rosc alone
xm9 osc tosc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6     ; and osc

* m5 releases n1 only once n2 has fallen, so the ring starts from one defined edge
xd1n tosc_b tosc vss vss sg13_lv_nmos w=1u l=0.13u       ; light load on tosc
xd1p tosc_b tosc vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2n tosc_late tosc_b vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; drives the gate of m5
xd2p tosc_late tosc_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* tuned header
xheader vctrl vr vdd vss ring_header
.ends ring
