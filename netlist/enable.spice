.subckt enable osc n2 tosc en vdd vss

* osc and tosc inverted
xin oscb osc vss vss sg13_lv_nmos w=6u l=0.13u ng=3       ; the only load on osc
xip oscb osc vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xtn tosc_b tosc vss vss sg13_lv_nmos w=0.5u l=0.13u
xtp tosc_b tosc vdd vdd sg13_lv_pmos w=1u l=0.13u

* en node a_n: falls at the first low osc, rises again once b is set
xar a_n tosc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xac a_n b_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8        ; ends en, one stage ahead of osc's second fall
xas1 a_n oscb as1 vss sg13_lv_nmos w=24u l=0.13u ng=12
xas2 as1 b_n as2 vss sg13_lv_nmos w=24u l=0.13u ng=12      ; no second set once b is set
xas3 as2 tosc vss vss sg13_lv_nmos w=24u l=0.13u ng=12     ; nor while b_n resets and osc is still low
xah as2 tosc_b vss vss sg13_lv_nmos w=0.5u l=0.13u        ; holds the stack nodes at vss between bursts, so none carries history
xakn a_n en vss vss sg13_lv_nmos w=0.5u l=0.13u           ; weak keeper, the set and clear devices override it
xakp a_n en vdd vdd sg13_lv_pmos w=1u l=0.13u

* en driver, into the buffer's footer and pull-up
xen en a_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xep en a_n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16

* latch c, set by the next low n2 while en is high; n2 leads osc by one stage
xcr c tosc_b vss vss sg13_lv_nmos w=2u l=0.13u
xcs1 cs a_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xcs2 c n2 cs vdd sg13_lv_pmos w=12u l=0.13u ng=6
xch cs tosc vdd vdd sg13_lv_pmos w=0.5u l=0.13u          ; holds the stack node at vdd between bursts
xcn c_n c vss vss sg13_lv_nmos w=2u l=0.13u
xcp c_n c vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xckn c c_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xckp c c_n vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch b, set by the next high n2 once c is set
xbr b_n tosc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbs1 b_n c bs vss sg13_lv_nmos w=12u l=0.13u ng=6
xbs2 bs n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xbn b b_n vss vss sg13_lv_nmos w=1u l=0.13u
xbp b b_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xbkn b_n b vss vss sg13_lv_nmos w=0.5u l=0.13u
xbkp b_n b vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends enable
