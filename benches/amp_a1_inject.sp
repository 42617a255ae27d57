* A1 in its loop with M3 at rest: how far X follows a step in series with A1's input

.param ibias = 0.5u
.param step = 5m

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

* LOOP WITHOUT THE STEP
* X_F is reached only through the filter resistor, whose model let it run off to about 1e14 V
* in a false operating point. A 1 TOhm leak rules that out and moves X_F by under 0.1 uV.
Ibias_zero vdd bias_zero {ibias}
Vstep_zero inn_zero x_zero 0
xzero vbias inn_zero xf_zero y_zero bias_zero vdd 0 amp_a1
Rleak_zero xf_zero 0 1t
xm3_zero y_zero gate x_zero 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

* LOOP WITH THE STEP
* The step sits between the summing node and the inn pin, so it reaches the main amplifier
* and the filter alike.
Ibias_step vdd bias_step {ibias}
Vstep inn_step x_step {step}
xstep vbias inn_step xf_step y_step bias_step vdd 0 amp_a1
Rleak_step xf_step 0 1t
xm3_step y_step gate x_step 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

.control
set noaskquit
op
let ratio = -(v(x_step) - v(x_zero)) / (v(inn_step) - v(x_step))
echo "inject_ratio = $&ratio"
.endc
.end
