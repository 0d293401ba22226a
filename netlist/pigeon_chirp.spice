.subckt pigeon_chirp trig d1 d2 vctrl out vdd vss
xtrigger trig trig_sharp vdd vss trigger_input
xglitch trig_sharp d1 d2 tosc vdd vss glitch
xcore tosc vctrl drv vdd vss core
xfilter drv out vss filter
xdecap vdd vss decap

* routes between blocks
xcwtrig trig vss cparasitic c=10f
xcwsharp trig_sharp vss cparasitic c=10f
xcwtosc tosc vss cparasitic c=25f
xcwdrv drv vss cparasitic c=20f
xcwout out vss cparasitic c=30f
xcwctrl vctrl vss cparasitic c=10f
.ends pigeon_chirp
