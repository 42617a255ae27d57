* A1 in its loop through M3, C_X and C_Y: loop gain broken at Y, phase margin and crossover

.param ibias = 0.5u
.param cx = 386.5f
.param cy = 600f

* VBIAS STACK
* The feed's reference current stands for the branch that the pin current forces.
.subckt vbias_stack vdd vbias top w=0.42 l=4 ifeed=10u
Ifeed feed 0 {ifeed}
xfeed_ref feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xfeed top feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xtop top vdd vbias 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xbottom vbias vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
.ends

* CONSTANT-R3 SERVO
* Ten replicas of M3 in series, their middle node on D, carry the resistor's current. The
* sources, the sink and the amplifier are ideal.
.subckt r3_servo vdd d gate w=4.8 l=1 irep=2u rw=0.69 rl=113
Ireplica vdd top {irep}
Iresistor vdd rtop {irep}
Isink bottom 0 {2*irep}
xrep1 top gate c1 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep2 c1 gate c2 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep3 c2 gate c3 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep4 c3 gate c4 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep5 c4 gate d 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep6 d gate c6 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep7 c6 gate c7 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep8 c7 gate c8 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep9 c8 gate c9 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep10 c9 gate bottom 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xres rtop bottom 0 sky130_fd_pr__res_high_po w={rw} l={rl}
Eservo gate 0 vol='max(0, min(1.5, 0.8 + 1e5 * (v(top) - v(rtop))))'
.ends

Vdd vdd 0 {vdd}
xstack vdd vbias top vbias_stack
Cvbias vbias 0 5p

* M3 AT ZERO VDS
Ed d 0 vbias 0 1
xservo vdd d gate r3_servo
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

* SUMMING NODE
* C_X stands for the bench's pin and the dividers of 2.2/1.1 um units at ss_hot.
Cx x 0 {cx}

* A1 AND THE PROBE
* Vinj breaks the loop at Y in series, Iinj injects into the load side.
Ibias vdd bias {ibias}
xdut vbias x xf yo bias vdd 0 amp_a1
Vinj yo y dc 0 ac 1
Iinj 0 y dc 0 ac 0
Cy y 0 {cy}

* CHECK LOOP OF KNOWN GAIN
* 1 mS into 100 kOhm and 1 pF
Gcheck check_a 0 check_b 0 1m
Rcheck check_a 0 100k
Vcheck check_a check_b dc 0 ac 1
Icheck 0 check_b dc 0 ac 0
Ccheck check_b 0 1p

.control
set noaskquit
op
let r3_kohm = 1e-3 / @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "r3_kohm = $&r3_kohm"

* VOLTAGE, THEN CURRENT INJECTION
ac dec 40 10k 1g
let tv = -v(yo) / v(y)
let tv_check = -v(check_a) / v(check_b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
alter @vcheck[acmag] = 0
alter @icheck[acmag] = 1
ac dec 40 10k 1g
let ti = -i(vinj) / (1 + i(vinj))
let ti_check = -i(vcheck) / (1 + i(vcheck))
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_check = (ac1.tv_check * ti_check - 1) / (ac1.tv_check + ti_check + 2)

* CROSSOVER AND MARGIN
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase_deg find loop_phase at=crossover_hz
let loop_crossover_mhz = crossover_hz / 1e6
let margin = 180 + crossover_phase_deg
let loop_phase_margin_deg = margin - 360 * ceil((margin - 180) / 360)
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "loop_phase_margin_deg = $&loop_phase_margin_deg"

* A1'S GAIN-BANDWIDTH BELOW THE CROSSOVER
* Well below the crossover M3 and C_X pass the loop whole and the filter has cut the aux off,
* so the loop gain times frequency is A1's own. Two readings show that it is flat.
let loop_gbw = mag(loop) * frequency
let decade = crossover_hz / 10
let twentieth = crossover_hz / 20
meas ac gbw_decade_hz find loop_gbw at=decade
meas ac gbw_twentieth_hz find loop_gbw at=twentieth
let loop_gbw_mhz = gbw_decade_hz / 1e6
let a1_gbw_reading = gbw_twentieth_hz / 1e6
echo "loop_gbw_mhz = $&loop_gbw_mhz"
echo "a1_gbw_reading = $&a1_gbw_reading"

* CHECK LOOP AGAINST ITS KNOWN GAIN
let w = 2 * pi * frequency
let check_known = 1m * 100k / (1 + j(w) * 100k * 1p)
let check_miss = 100 * (mag(loop_check) / mag(check_known) - 1)
meas ac check_miss_10mhz find check_miss at=10e6
let check_miss_pct = check_miss_10mhz
echo "check_miss_pct = $&check_miss_pct"
.endc
.end
