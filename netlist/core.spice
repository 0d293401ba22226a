.subckt core tosc vctrl drv vdd vss
xring tosc vctrl osc vdd vss ring
xbuffer osc tosc drv osc vdd vss buffer
.ends core
