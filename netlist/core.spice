.subckt core tosc vctrl drv vdd vss
xring tosc vctrl osc n1 n2 vdd vss ring
xenable osc n1 tosc en vdd vss enable
xbuffer osc en drv osc vdd vss buffer
.ends core
