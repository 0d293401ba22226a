.subckt enable osc n1 tosc en vdd vss

* tosc inverted
xtn tosc_b tosc vss vss sg13_lv_nmos w=1u l=0.13u
xtp tosc_b tosc vdd vdd sg13_lv_pmos w=2u l=0.13u

* set at osc's first fall, until the second high phase arms the clear
xsa sp armed vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16    ; drives en's load directly, one gate from the fall
xso en osc sp vdd sg13_lv_pmos w=32u l=0.13u ng=16       ; half on while a starved osc sits at vr, so armed must end the set

* clear at n1's rise after the second high phase
xcn en n1 cn vss sg13_lv_nmos w=16u l=0.13u ng=8         ; n1 rises a third into the low phase, so the clear scales with the ring
xca cn armed vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xrn en tosc_b vss vss sg13_lv_nmos w=2u l=0.13u          ; holds en low between bursts

* weak keeper on en
xkn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xkp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xfn en en_b vss vss sg13_lv_nmos w=0.3u l=0.5u           ; long, so either stack overrides it
xfp en en_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* armed once osc is high with en set, which only the second high phase gives
xap armed_n tosc vdd vdd sg13_lv_pmos w=2u l=0.13u       ; reset between bursts
xae armed_n en ae vss sg13_lv_nmos w=6u l=0.13u ng=3
xao ae osc vss vss sg13_lv_nmos w=6u l=0.13u ng=3        ; holds ae at vss in idle, where osc is high
xan armed armed_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xapp armed armed_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; armed drives both stacks' gates
xak armed_n armed vdd vdd sg13_lv_pmos w=0.3u l=0.5u     ; keeps armed_n high until the second high phase
xakn armed_n armed vss vss sg13_lv_nmos w=0.3u l=0.5u    ; and low once en has cleared
.ends enable
