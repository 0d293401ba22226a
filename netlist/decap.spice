.subckt decap vdd vss

* direct part
xcd1 vdd vss cap_cmim w=70u l=70u                       ; 7.4 pf each, ten in all
xcd2 vdd vss cap_cmim w=70u l=70u
xcd3 vdd vss cap_cmim w=70u l=70u
xcd4 vdd vss cap_cmim w=70u l=70u
xcd5 vdd vss cap_cmim w=70u l=70u
xcd6 vdd vss cap_cmim w=70u l=70u
xcd7 vdd vss cap_cmim w=70u l=70u
xcd8 vdd vss cap_cmim w=70u l=70u
xcd9 vdd vss cap_cmim w=70u l=70u
xcd10 vdd vss cap_cmim w=70u l=70u

* damped part behind about 2.6 ohm, near sqrt(l/c) of the bond wire
xrd damp vss vss rppd w=100u l=1u b=0
xce1 vdd damp cap_cmim w=70u l=70u
xce2 vdd damp cap_cmim w=70u l=70u
xce3 vdd damp cap_cmim w=70u l=70u
xce4 vdd damp cap_cmim w=70u l=70u
xce5 vdd damp cap_cmim w=70u l=70u
xce6 vdd damp cap_cmim w=70u l=70u
xce7 vdd damp cap_cmim w=70u l=70u
xce8 vdd damp cap_cmim w=70u l=70u
xce9 vdd damp cap_cmim w=70u l=70u
xce10 vdd damp cap_cmim w=70u l=70u
.ends decap
