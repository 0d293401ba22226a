.subckt buffer osc en drv fb vdd vss

* stage one, switched on by en from osc's first fall to its second
xs1n s1 osc vb vss sg13_lv_nmos w=80u l=0.13u ng=40      ; with the footer, a trip near mid-supply, so drv follows a starved osc at the fast corner
xs1p s1 osc vdd vdd sg13_lv_pmos w=96u l=0.13u ng=48     ; fast rise of s1, so drv falls in 50 ps at the slow corners
xs1f vb en vss vss sg13_lv_nmos w=80u l=0.13u ng=40      ; footer, as wide as the input device
xs1k vb en vdd vdd sg13_lv_pmos w=1u l=0.13u             ; precharges the footer node between bursts
xs1u s1 en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; holds s1 at vdd while en is low, where it already sits at each en edge
xrf s1 fb vss rppd w=0.6u l=8u b=0                       ; about 3.5 kohm, keeps loop gain at the fast corner where a starved ring biases osc low

* stage two
xs2n drv s1 vss vss sg13_lv_nmos w=80u l=0.13u ng=40     ; drv falls within 50 ps into the filter
xs2p drv s1 vdd vdd sg13_lv_pmos w=144u l=0.13u ng=72    ; under 15 ohm at the slow corners, ahead of the series resistor
.ends buffer
