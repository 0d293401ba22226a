.subckt filter drv out vss

* source termination
xrs drv drv_series vss rppd w=10u l=1.35u b=0             ; about 35 ohm, keeps the fast corner's line psd under the trim bound

* selective third-order high-pass, so the filter rather than the pulse's shape sets the peak
xc1 drv_series mid cap_cmim w=11.5u l=11.5u               ; about 0.20 pf
xl mid vss inductor lval=1.95n                            ; leaves the slow corners' 100 ps pulse and the fast corner's 55 ps one as far from either peak limit
xc2 out mid cap_cmim w=10u l=10u                          ; about 0.15 pf, top plate on the pad side

* wire loads
xcwm mid vss cparasitic c=10f
.ends filter
