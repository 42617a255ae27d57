* A1 in its loop with M3: X and Y with 25 uA into and out of X, and R3 and the clamp at rest

.param ibias = 0.5u
.param iin = 25u

* More Newton iterations are allowed, because A1 is driven to its output limit with current into
* X and dynamic gmin stepping failed there at fs_cold with the default.
.option itl1=5000

* CONSTANT-R3 SERVO
* The replica is ten copies of M3 in series with its middle node on D, so that it straddles
* the potential at which M3 works and its drop (about 0.1 V) leaves no chord error. The two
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

* VBIAS FROM THE CHOSEN STACK
* The feed's reference current stands for the branch that the pin current forces.
Vdd vdd 0 {vdd}
Ifeed feed 0 10u
xfeed_ref feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xfeed top feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xtop top vdd vbias 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xbottom vbias vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4

* M3 GATE
* D stands at VBIAS, as A3 holds it.
Ed d 0 vbias 0 1
xservo vdd d gate r3_servo

* CURRENT INTO X
* X_F is reached only through the filter resistor, whose model let it run off to about 1e14 V
* in a false operating point. A 1 TOhm leak rules that out and moves X_F by under 0.1 uV.
Ibias_in vdd bias_in {ibias}
xin vbias x_in xf_in y_in bias_in vdd 0 amp_a1
Rleak_in xf_in 0 1t
xm3_in y_in gate x_in 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Iin 0 x_in {iin}

* CURRENT OUT OF X
Ibias_out vdd bias_out {ibias}
xout vbias x_out xf_out y_out bias_out vdd 0 amp_a1
Rleak_out xf_out 0 1t
xm3_out y_out gate x_out 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Iout x_out 0 {iin}

* AT REST
* The enabled alpha divider draws IREF from X, so Y sits R3 * IREF above X and the clamp
* leaks.
Ibias_rest vdd bias_rest {ibias}
xrest vbias x_rest xf_rest y_rest bias_rest vdd 0 amp_a1
Rleak_rest xf_rest 0 1t
xm3_rest y_rest gate x_rest 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Irest x_rest 0 10u

* NO CURRENT
Ibias_zero vdd bias_zero {ibias}
xzero vbias x_zero xf_zero y_zero bias_zero vdd 0 amp_a1
Rleak_zero xf_zero 0 1t
xm3_zero y_zero gate x_zero 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

.control
set noaskquit
op
let x_in = (v(x_in) - v(vbias)) * 1e3
let x_out = (v(x_out) - v(vbias)) * 1e3
let y_in = v(y_in) * 1e3
let y_out = v(y_out) * 1e3
let vbias_mv = v(vbias) * 1e3
let clamp_out = @m.xout.xclamp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let clamp_rest = @m.xrest.xclamp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e12
let r3 = 1 / @m.xm3_zero.msky130_fd_pr__nfet_01v8_lvt[gds] / 1e3
echo "x_in_mv = $&x_in"
echo "x_out_mv = $&x_out"
echo "y_in_mv = $&y_in"
echo "y_out_mv = $&y_out"
echo "vbias_mv = $&vbias_mv"
echo "clamp_out_ua = $&clamp_out"
echo "clamp_rest_pa = $&clamp_rest"
echo "r3_kohm = $&r3"
.endc
.end
