* Alpha sink at code 7: a plain mirror against a VDS-matched replica with a servo

* The run folder holds corner.spice, op_parts.sp and the schematic mocd3.spice. The servo
* amplifier and the reference current are ideal.
.include corner.spice
.include op_parts.sp
.include mocd3.spice

.param iref = 10u
.param offset = 0

Vdd vdd 0 {vdd}
xstack vdd vbias top vbias_stack
Ebus bus 0 vbias 0 1

* mocd3 ports: ain bin sum dump ena enb a0 a1 a2 a0_n a1_n a2_n b0 b1 b2 b0_n b1_n b2_n vss
* Code 7 on the alpha ladder, beta ladder off with its input on dump.

* PLAIN MIRROR
Iplain vdd plain_gate {iref}
xplain_ref plain_gate plain_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xplain_sink plain_in plain_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2
Vplain_sum bus plain_sum 0
Vplain_dump bus plain_dump 0
xplain plain_in plain_dump plain_sum plain_dump vdd 0 vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd 0 mocd3

* VDS-MATCHED REPLICA
* The pin current runs through a replica ladder and its sink; the servo holds the pin at the
* sum potential, and the real sink shares the replica sink's gate.
Ipin vdd pin {iref}
xreplica replica_in pin pin pin vdd 0 vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd 0 mocd3
xreplica_sink replica_in sink_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2
Eservo sink_gate 0 vol='max(0, min(1.5, 0.6 + 1e5 * (v(pin) - v(vbias) - offset)))'
xmatched_sink matched_in sink_gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2
Vmatched_sum bus matched_sum 0
Vmatched_dump bus matched_dump 0
xmatched matched_in matched_dump matched_sum matched_dump vdd 0 vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd 0 mocd3

.control
set noaskquit
op
let lsb = 10u / 8
let plain = (i(vplain_sum) - 10u) / lsb
let matched = (i(vmatched_sum) - 10u) / lsb
let plain_drain = 1000 * v(plain_in)
let matched_drain = 1000 * v(matched_in)
let sum_level = 1000 * v(vbias)
echo "reference.sum_mv = $&sum_level"
echo "reference.plain_error_lsb = $&plain"
echo "reference.plain_drain_mv = $&plain_drain"
echo "reference.matched_error_lsb = $&matched"
echo "reference.matched_drain_mv = $&matched_drain"

* 1 mV of servo offset moves the replica's top away from the sum potential
alterparam offset = 1m
reset
op
let lsb = 10u / 8
let shifted = (i(vmatched_sum) - 10u) / lsb
let per_mv = 100 * shifted / 8
echo "reference.matched_error_lsb_1mv = $&shifted"
echo "reference.matched_percent_per_mv = $&per_mv"
.endc
.end
