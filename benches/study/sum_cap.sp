* Capacitance at sum with alpha at code 7 and beta off, and the overdrive of one unit device

.param iref = 10u
.param vbus = 0.15

Vdd vdd 0 {vdd}
Vdump dump 0 {vbus}
Vsum sum 0 dc {vbus} ac 1

* ALPHA AT CODE 7, BETA OFF WITH ITS FEED SENT TO DUMP
Ia ain 0 {iref}
Ib 0 bin {iref}
xdut ain bin sum dump vdd 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd 0 mocd3

* ONE UNIT BIASED AS THE LADDER'S FIRST DEVICE
* unit_w and unit_l come from the study's include, so a run without them fails.
Vprobe_source probe_source 0 {vbus}
Vprobe_drain probe_drain probe_source 1m
xprobe probe_drain vdd probe_source 0 sky130_fd_pr__nfet_01v8_lvt w={unit_w} l={unit_l}

.control
set noaskquit

op
let drop_mv = 1000 * (v(sum) - v(ain))
let source = v(sum) + (v(sum) - v(ain)) / 2
echo "drop_mv = $&drop_mv"
alter vprobe_source dc = $&source
op
let vth_mv = 1000 * @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vth]
let overdrive_mv = 1000 * (v(vdd) - v(probe_source)) - vth_mv
echo "vth_mv = $&vth_mv"
echo "overdrive_mv = $&overdrive_mv"

ac lin 1 1meg 1meg
let cap = -imag(i(vsum)) / (2 * pi * 1e6) * 1e15
echo "sum_ff_1mhz = $&cap"
ac lin 1 30meg 30meg
let cap = -imag(i(vsum)) / (2 * pi * 30e6) * 1e15
echo "sum_ff_30mhz = $&cap"
.endc
.end
