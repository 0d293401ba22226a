.subckt filter drv out vss

* third-order butterworth high-pass near 6.5 ghz in 50 ohm
xc1 drv mid cap_cmim w=18u l=18u                        ; about 0.49 pf, 1 over omega r
xl mid vss inductor lval=0.61n                          ; r over 2 omega
xc2 out mid cap_cmim w=18u l=18u                        ; top plate on the pad side

* wire loads
xcwm mid vss cparasitic c=10f
.ends filter
