.subckt filter drv out vss

* source termination, stage two alone is 15 to 45 ohm over corners
xrs drv drv_series vss rppd w=10u l=1u b=0

* third-order butterworth high-pass near 6.5 ghz in 50 ohm
xc1 drv_series mid cap_cmim w=18u l=18u                        ; about 0.49 pf, 1 over omega r
xl mid vss inductor lval=0.61n                          ; r over 2 omega
xc2 out mid cap_cmim w=18u l=18u                        ; top plate on the pad side

* wire loads
xcwm mid vss cparasitic c=10f
.ends filter
