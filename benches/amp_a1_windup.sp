* A1 in its loop through M3: the composite's offset before and after a reset excursion at X

.param ibias = 0.5u
.param cx = 386.5f
.param cy = 600f
.param reset = 25u
.param settle = 1u
.param edge = 10n
.param width = 1u
.param recover = 2u

* MEASURING TIMES
.csparam before = {settle}
.param finish = {settle + width + 2 * edge}
.csparam finish = {finish}
.csparam after = {finish + recover}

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

* A1 IN ITS LOOP
* The servo's ideal amplifier rings numerically in a transient, so it reaches M3's gate through
* a 1 ms low-pass. The operating point still solves the servo, and the gate moves by no more
* than about 3 mV in the run.
.subckt a1_loop vdd vbias x xf y
xstack vdd vbias top vbias_stack
Cvbias vbias 0 5p
Ed d 0 vbias 0 1
xservo vdd d gate_servo r3_servo
Rgate gate_servo gate 1meg
Cgate gate 0 1n
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Cx x 0 {cx}
Cy y 0 {cy}
Ibias vdd bias {ibias}
xdut vbias x xf y bias vdd 0 amp_a1
.ends

Vdd vdd 0 {vdd}

* CURRENT INTO X
xloop_in vdd vbias_in x_in xf_in y_in a1_loop
Ireset_in 0 x_in pwl(0 0 {settle} 0 {settle + edge} {reset} {finish - edge} {reset} {finish} 0)

* CURRENT OUT OF X
xloop_out vdd vbias_out x_out xf_out y_out a1_loop
Ireset_out x_out 0 pwl(0 0 {settle} 0 {settle + edge} {reset} {finish - edge} {reset} {finish} 0)

.control
set noaskquit
* The step cap keeps ten points on each edge.
let stop = after + 50n
tran 1n $&stop 0 1n

foreach side in out
  let xf_offset = 1e3 * (v(xf_{$side}) - v(vbias_{$side}))
  let x_offset = 1e3 * (v(x_{$side}) - v(vbias_{$side}))
  let x_distance = abs(x_offset)
  let aux = 1e3 * v(xloop_{$side}.xdut.auxo2)

  * OFFSETS BEFORE AND AFTER
  meas tran xf_before_{$side}_mv find xf_offset at=before
  meas tran xf_after_{$side}_mv find xf_offset at=after
  meas tran x_before_{$side}_mv find x_offset at=before
  meas tran x_after_{$side}_mv find x_offset at=after
  meas tran aux_before_{$side}_mv find aux at=before
  meas tran aux_after_{$side}_mv find aux at=after
  meas tran x_peak_{$side} max x_distance from=before to=finish

  * WIND-UP
  let windup = xf_after_{$side}_mv - xf_before_{$side}_mv
  let windup_x = x_after_{$side}_mv - x_before_{$side}_mv
  let aux_step = aux_after_{$side}_mv - aux_before_{$side}_mv
  let x_peak = x_peak_{$side}
  echo "windup_{$side}_mv = $&windup"
  echo "windup_x_{$side}_mv = $&windup_x"
  echo "x_peak_{$side}_mv = $&x_peak"
  echo "aux_step_{$side}_mv = $&aux_step"
end
.endc
.end
