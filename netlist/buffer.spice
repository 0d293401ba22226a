.subckt buffer osc en drv fb vdd vss

* stage one, switched on by en from osc's first fall to n2's second rise
xs1n s1 osc vb vss sg13_lv_nmos w=48u l=0.13u ng=24      ; low trip, so a starved osc high still pulls s1 down
xs1p s1 osc vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
xs1f vb en vss vss sg13_lv_nmos w=48u l=0.13u ng=24      ; footer, kept to one stage width for en's load
xs1k vb en vdd vdd sg13_lv_pmos w=1u l=0.13u             ; precharges the footer node between bursts
xs1u s1 en vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16       ; pulls s1 up as en clears, so drv ends at n2's second rise
xrf s1 fb vss rppd w=0.5u l=8u b=0                       ; about 4 kohm, loop gain above unity at fast transistors with wcs resistors

* stage two
xs2n drv s1 vss vss sg13_lv_nmos w=50u l=0.13u ng=25     ; trip near a third of vdd, clean fall at the slow corners
xs2p drv s1 vdd vdd sg13_lv_pmos w=180u l=0.13u ng=90   ; drives the filter through its series resistor
.ends buffer
