.subckt core tosc vctrl drv vdd vss
xring tosc vctrl osc n2 vdd vss ring
xenable osc n2 tosc en vdd vss enable
xbuffer osc en drv osc vdd vss buffer
.ends core
