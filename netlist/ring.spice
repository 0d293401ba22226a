.subckt ring_stage in out vr vg vdd vss wn=48u ngn=24 wp=96u ngp=48
xn out in vg vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp out in vr vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends ring_stage

.subckt ring_stage_fall in out vr vg vdd vss
xstage in out vr vg vdd vss ring_stage wn=72u ngn=36 wp=72u ngp=36 ; strong fall, its low trip also meets osc's slow rise early
.ends ring_stage_fall

.subckt ring_stage_rise in out vr vg vdd vss
xstage in out vr vg vdd vss ring_stage wn=32u ngn=16 wp=144u ngp=72 ; strong rise, the one edge of the high phase that vctrl starves
.ends ring_stage_rise

.subckt ring_header vctrl vr vdd vss
xm6 vr vgate vdd vdd sg13_lv_pmos w=184u l=0.13u ng=92   ; with m6f, three stages' pmos, little drop at vctrl = 0
xm6f vr vss vdd vdd sg13_lv_pmos w=96u l=0.13u ng=48     ; feeds vr alone at vctrl = vdd, wide enough that the ring still finishes its burst inside tosc there
xrg vctrl vgate vss rppd w=0.5u l=2u b=0                 ; about 1 kohm, low so the gate recharges between bursts from vctrl's own source
xcg vdd vgate cap_cmim w=8u l=8u                         ; about 100 fF, holds vgs against supply ripple
.ends ring_header

.subckt ring tosc vctrl osc n1 n2 vdd vss

* skewed stages: osc's high phase is the three strong edges, so it is the pulse
xstage1 osc n1 vr vg13 vdd vss ring_stage_fall
xstage2 n1 n2 vr vg2 vdd vss ring_stage_rise
xstage3 n2 osc vr vg13 vdd vss ring_stage_fall
xrosc2 n1 n2 vss rppd w=0.5u l=15u b=0                   ; about 8 kohm, well above the stage output resistance
xrosc3 n2 osc vss rppd w=0.5u l=15u b=0                  ; matched to rosc2

* footers: stage two's on tosc, stages one and three's on the release, so osc holds vdd until then
xm4 vg2 tosc vss vss sg13_lv_nmos w=64u l=0.13u ng=32    ; twice stage two's nmos
xm4r vg13 tosc_late vss vss sg13_lv_nmos w=144u l=0.13u ng=72 ; stages one and three
xm7 vg2 tosc vdd vdd sg13_lv_pmos w=2u l=0.13u           ; precharge between bursts, so no burst inherits the last one
xm7r vg13 tosc vdd vdd sg13_lv_pmos w=2u l=0.13u
xm5 n1 tosc_late vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; holds n1 against rosc2 only, stage one is unfooted until the release
xm8 n2 tosc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6      ; returns n2 to vdd once tosc falls, not through rosc alone
xm9 osc tosc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6     ; and osc

* release once n2 has fallen under stage three's trip point
xd1n tosc_b tosc vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xd1p tosc_b tosc vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xd2n tosc_late tosc_b vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; drives the footer of stages one and three
xd2p tosc_late tosc_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16

* tuned header
xheader vctrl vr vdd vss ring_header
.ends ring
