.subckt inductor a b
.param lval=0.6n q=10 fq=6.5g
lcoil a mid {lval}
rcoil mid b {6.2831853*fq*lval/q}                            ; q of 10 at 6.5 ghz
.ends inductor
