.subckt glitch trig_sharp d1 d2 tosc vdd vss

* inverter one, trig_b
xi1n trig_b trig_sharp vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; fast, sets tosc's leading edge
xi1p trig_b trig_sharp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* delay, inverters two and three with the bank on b
xi2n b trig_sharp vss vss sg13_lv_nmos w=1.2u l=0.13u    ; slow discharge of b, near 200 ps a code at typical
xi2p b trig_sharp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4       ; returns b and the bank to vdd within a 200 mhz low phase
xi3n trig_d b vss vss sg13_lv_nmos w=6u l=0.13u ng=3     ; drives the nor input
xi3p trig_d b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* bank, binary behind transmission gates
xt1n b d1 b1 vss sg13_lv_nmos w=3u l=0.13u               ; on resistance well under the cap's delay
xt1p b d1_b b1 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xd1n d1_b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1p d1_b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk1 b1 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; holds an unused capacitor at vdd rather than floating
xcb1 b1 vss cap_cmim w=9.3u l=9.3u                       ; about 130 fF, near 200 ps a step at typical
xt2n b d2 b2 vss sg13_lv_nmos w=6u l=0.13u ng=2              ; twice bit one for the doubled cap
xt2p b d2_b b2 vdd sg13_lv_pmos w=12u l=0.13u ng=6
xd2n d2_b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2p d2_b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xk2 b2 d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcb2 b2 vss cap_cmim w=13.2u l=13.2u                     ; twice bit one
xcb0 b vss cap_cmim w=11.5u l=11.5u                      ; fixed 200 fF sets the code 0 width

* nor, tosc drives the ring and buffer enables
xn1 tosc trig_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xn2 tosc trig_d vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; ends tosc against the charge left on nmid
xp1 nmid trig_d vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; trig_d on top holds nmid at vdd in idle, so no history
xp2 tosc trig_b nmid vdd sg13_lv_pmos w=48u l=0.13u ng=24 ; stacked pull-up into some 200 fF of enables

* wire loads
xcwtb trig_b vss cparasitic c=2f
xcwb b vss cparasitic c=3f
xcwtd trig_d vss cparasitic c=2f
xcwn nmid vss cparasitic c=2f
.ends glitch
