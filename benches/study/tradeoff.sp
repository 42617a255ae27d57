* Trade-off of the offset and opening budgets for R3 of 4, 5, 6 and 8 kOhm, at one corner

* The run folder holds corner.spice, op_parts.sp, the extracted mocd3.spice and inputs.spice,
* which gives a_vt (pfet, mV um), r3_lowest (kOhm, ff_cold) and r3_here (kOhm, this corner)
* for the 5 kOhm design. A1 is an ideal tail and fixed drains here.
.include corner.spice
.include op_parts.sp
.include mocd3.spice
.include inputs.spice

.param input_w = 420
.param input_nf = 42
.param m3_w = 4.8

Vdd vdd 0 {vdd}
xstack vdd vbias top vbias_stack

* Everything that follows VBIAS takes it through a hold, so that the AC drive at X cannot move
* the stack's node and through it X, Y and D.
Rhold vbias vbias_dc 1g
Chold vbias_dc 0 1
Ed d 0 vbias_dc 0 1
xservo vdd d gate r3_servo

* SUMMING NODE
Ex x_level 0 vbias_dc 0 1
Vx x_level x dc 0 ac 1
Cbench x 0 100f
Itail vdd tail 8u
xinput_a drain_a x tail tail sky130_fd_pr__pfet_01v8_lvt w={input_w} nf={input_nf} l=1
xinput_b drain_b vbias_dc tail tail sky130_fd_pr__pfet_01v8_lvt w={input_w} nf={input_nf} l=1
Vdrain_a drain_a 0 0.1
Vdrain_b drain_b 0 0.1
Ey y 0 vbias_dc 0 1
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w={m3_w} l=1
Iain ain 0 10u
xdivider ain d x d vdd 0 vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd 0 mocd3

* THE DIVIDER ALONE, alpha at code 7 and beta off, as at the opening row's rising edge
Vsum_alone x_level sum_alone dc 0 ac 1
Iain_alone ain_alone 0 10u
xdivider_alone ain_alone d sum_alone d vdd 0 vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd 0 mocd3

.control
set noaskquit
ac lin 1 1meg 1meg
let divider_ff = -imag(i(vsum_alone)) / (2 * pi * 1e6) * 1e15
echo "tradeoff.divider_cx_ff = $&divider_ff"
ac lin 1 30meg 30meg
let divider_ff = -imag(i(vsum_alone)) / (2 * pi * 30e6) * 1e15
echo "tradeoff.divider_cx_ff_30mhz = $&divider_ff"

* the offset budget's other lines: references 0.07 uA, two servos 0.03 uA each, divider 0.03 uA
let others = sqrt(0.07^2 + 3 * 0.03^2)
let share = sqrt(0.33^2 - others^2)
echo "tradeoff.amplifier_share_ua = $&share"
set share = "$&share"
set avt = "$&a_vt"
set lowest = "$&r3_lowest"
set here = "$&r3_here"

* Vos2 = 4/3 Vos1, so the pair's share is 5/3 Vos1 times gms3 at the lowest R3
foreach nominal 4 5 6 8
  let r_low = $nominal * $lowest / 5
  let vos1 = 0.6 * $share * r_low
  let area = 2 * ($avt / vos1)^2
  let fingers = ceil(area / 10)
  echo "tradeoff.r3_lowest_kohm_r$nominal = $&r_low"
  echo "tradeoff.vos1_mv_r$nominal = $&vos1"
  echo "tradeoff.input_area_um2_r$nominal = $&area"
  set area = "$&area"
  set fingers = "$&fingers"
  alterparam input_w = $area
  alterparam input_nf = $fingers
  alterparam m3_w = {4.8 * 5 / $nominal}
  reset
  ac lin 1 1meg 1meg
  let cx = -imag(i(vx)) / (2 * pi * 1e6)
  let r3cx = $nominal * $here / 5 * 1000 * cx
  let epsilon = 4.17e6 * (r3cx + 5.5n) * 100
  let cx_ff = cx * 1e15
  let r3cx_ns = r3cx * 1e9
  echo "tradeoff.cx_ff_r$nominal = $&cx_ff"
  echo "tradeoff.r3_cx_ns_r$nominal = $&r3cx_ns"
  echo "tradeoff.epsilon_pct_r$nominal = $&epsilon"
end
.endc
.end
