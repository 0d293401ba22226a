.subckt decap vdd vss

* direct part, resonance with the bond wire near 500 mhz
xcd1 vdd vss cap_cmim w=73u l=73u                       ; 8 pf each, 40 pf in all
xcd2 vdd vss cap_cmim w=73u l=73u
xcd3 vdd vss cap_cmim w=73u l=73u
xcd4 vdd vss cap_cmim w=73u l=73u
xcd5 vdd vss cap_cmim w=73u l=73u

* damped part, 160 pf behind about 3 ohm for a q near 1
xrd damp vss vss rppd w=100u l=0.9u b=0                  ; near sqrt(l/c) of 1 nh and 200 pf
xce1 vdd damp cap_cmim w=73u l=73u
xce2 vdd damp cap_cmim w=73u l=73u
xce3 vdd damp cap_cmim w=73u l=73u
xce4 vdd damp cap_cmim w=73u l=73u
xce5 vdd damp cap_cmim w=73u l=73u
xce6 vdd damp cap_cmim w=73u l=73u
xce7 vdd damp cap_cmim w=73u l=73u
xce8 vdd damp cap_cmim w=73u l=73u
xce9 vdd damp cap_cmim w=73u l=73u
xce10 vdd damp cap_cmim w=73u l=73u
xce11 vdd damp cap_cmim w=73u l=73u
xce12 vdd damp cap_cmim w=73u l=73u
xce13 vdd damp cap_cmim w=73u l=73u
xce14 vdd damp cap_cmim w=73u l=73u
xce15 vdd damp cap_cmim w=73u l=73u
xce16 vdd damp cap_cmim w=73u l=73u
xce17 vdd damp cap_cmim w=73u l=73u
xce18 vdd damp cap_cmim w=73u l=73u
xce19 vdd damp cap_cmim w=73u l=73u
xce20 vdd damp cap_cmim w=73u l=73u
.ends decap
