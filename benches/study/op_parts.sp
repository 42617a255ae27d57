* Parts of the operating-point study, with ideal stand-ins where the cell is not built yet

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

* The same replica sensed from its top, with its whole drop above D, for comparison
.subckt r3_servo_top vdd d gate w=4.8 l=1 irep=2u rw=0.69 rl=113
Ireplica vdd top {irep}
Iresistor vdd rtop {irep}
xrep1 top gate c1 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep2 c1 gate c2 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep3 c2 gate c3 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep4 c3 gate c4 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep5 c4 gate c5 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep6 c5 gate c6 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep7 c6 gate c7 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep8 c7 gate c8 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep9 c8 gate c9 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xrep10 c9 gate d 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
xres rtop d 0 sky130_fd_pr__res_high_po w={rw} l={rl}
Eservo gate 0 vol='max(0, min(1.5, 0.8 + 1e5 * (v(top) - v(rtop))))'
.ends
