pigeon-chirp buffer stage-one loop stability
.include ../netlist/ring.spice
.include ../netlist/buffer.spice
.include ../netlist/filter.spice
.include trim.spice

.param vdd = 1.2
vsupply vdd 0 {vdd}

* enable and ring footer gate held high
ven en_src 0 {vdd}
ren en_src en 1k
vtosc tosc_src 0 {vdd}
rtosc tosc_src tosc 1k

* tuning as in the harness
vctrl vctrl_src 0 {vctrl_volts}
rctrl vctrl_src vctrl 10k

* the ring's own tuned header, and replicas of its footers
xheader vctrl vr vdd 0 ring_header
xm4 vg2 tosc 0 0 sg13_lv_nmos w=64u l=0.13u ng=32
xm4r vg13 tosc 0 0 sg13_lv_nmos w=144u l=0.13u ng=72

* stage three drives osc from n2, which a replica of stage three holds at its own switching point,
* so osc sits near that point with the ring's own source impedance
xreplica n2 n2 vr vg13 vdd 0 ring_stage_fall
xstage3 n2 osc vr vg13 vdd 0 ring_stage_fall
xrosc3 n2 osc 0 rppd w=0.5u l=15u b=0

* stage two draws its share of the header and footer current at its own switching point
xstage2 n1 n1 vr vg2 vdd 0 ring_stage_rise

* stage one draws its share of the header and footer current at the same bias
xstage1 one_in one_out vr vg13 vdd 0 ring_stage_fall
xrone one_in one_out 0 rppd w=0.5u l=15u b=0

* the buffer with fb opened by the probe
xbuffer osc en drv fb vdd 0 buffer

* tian probe, open for ac only: v(osc) - v(fb) = vprobe, iprobe into osc
vprobe osc fb dc 0 ac 1
iprobe 0 osc dc 0 ac 0

* filter, routes, pad and 50 ohm
xfilter drv out 0 filter
xcwdrv drv 0 cparasitic c=20f
xcwout out 0 cparasitic c=30f
cpad out 0 100f
rload out 0 50

.control
op
let osc_v = v(osc)
let stage_one_v = v(xbuffer.s1)
let vr_v = v(vr)
let vg_v = v(vg13)
print osc_v stage_one_v vr_v vg_v

* voltage injection, then current injection
ac dec 100 1meg 1t
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1meg 1t

* middlebrook's combination of the two injections
let tv = -{$voltage_run}.v(fb) / {$voltage_run}.v(osc)
let ireturn = i(vprobe)
let ti = ireturn / (1 - ireturn)
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loopgain)
let loop_phase = cph(loopgain) * 180 / pi
let low_frequency_gain_db = loop_db[0]
print low_frequency_gain_db

* a failed meas leaves no vector, and ngspice's error on the later let voids the run
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_ghz = unity_hz / 1e9
print phase_margin_deg unity_ghz
.endc
.end
