* supply through the bond wire
vsupply vdd_pin 0 {vdd}
lbond vdd_pin vdd_bond 1n
rbond vdd_bond vdd 0.5

* trigger buffer on its own supply, so its current stays out of the ip's
vdrive vdd_drive 0 {vdd}
xtrig trig trig_drive vdd_drive 0 sg13g2_buf_2

* bank bits and tuning through their source resistances
vd1 d1_src 0 {d1_level}
rd1 d1_src d1 1k
vd2 d2_src 0 {d2_level}
rd2 d2_src d2 1k
vctrl vctrl_src 0 {vctrl_volts}
rctrl vctrl_src vctrl 10k

xdut trig d1 d2 vctrl out vdd 0 pigeon_chirp

* bond pad and 50 ohm
cpad out 0 100f
rload out 0 50
