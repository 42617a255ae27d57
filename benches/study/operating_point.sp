* Operating point of the Schmitt trigger with a constant R3, at one corner

* The run folder holds corner.spice (kit corner, vdd, .temp) and op_parts.sp.
.include corner.spice
.include op_parts.sp

.param iref = 10u
.param tail = 0.15

Vdd vdd 0 {vdd}

* VBIAS STACKS
* The chosen stack drives vbias; the others are printed beside it.
xstack vdd vbias top vbias_stack w=0.42 l=4
xstack_review vdd vbias_review top_review vbias_stack w=0.42 l=3
xstack_long vdd vbias_long top_long vbias_stack w=0.42 l=6
xstack_triode vdd vbias_triode top_triode vbias_stack w=1 l=1

* VBIAS_MAX
* Diode-connected input devices at their planned current, sources at VDD less the tail's 150 mV,
* so that each gate sits at VBIAS_MAX.
Vsource source 0 {vdd - tail}
Ia1 a1 0 4u
xa1 a1 a1 source source sky130_fd_pr__pfet_01v8_lvt w=420 nf=42 l=1
Ia1_well a1_well 0 4u
xa1_well a1_well a1_well source vdd sky130_fd_pr__pfet_01v8_lvt w=420 nf=42 l=1
Ia2 a2 0 4u
xa2 a2 a2 source source sky130_fd_pr__pfet_01v8_lvt w=250 nf=25 l=1
Ia2_well a2_well 0 4u
xa2_well a2_well a2_well source vdd sky130_fd_pr__pfet_01v8_lvt w=250 nf=25 l=1
Iservo_in servo_in 0 0.5u
xservo_in servo_in servo_in source source sky130_fd_pr__pfet_01v8_lvt w=100 nf=10 l=1

* A1's pair, fed 8 uA, with its gates at the A1 VBIAS_MAX and its drains at 0.1 V as in the
* folded stage: the tail should be left with about 150 mV
Itail vdd pair 8u
Egate pair_gate 0 a1 0 1
Vpair_drain pair_drain 0 0.1
xpair_a pair_drain pair_gate pair pair sky130_fd_pr__pfet_01v8_lvt w=420 nf=42 l=1
xpair_b pair_drain pair_gate pair pair sky130_fd_pr__pfet_01v8_lvt w=420 nf=42 l=1

* M3 AND ITS SERVO
* A1 and A3 are ideal here, holding X and D at VBIAS.
Ed d 0 vbias 0 1
Ex x 0 vbias 0 1
xservo vdd d gate r3_servo
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Iy 0 y 0
Vy_top y_top 0 {vdd}
xm3_top y_top gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

* the replica sensed from its top, for comparison
xservo_top vdd d gate_top r3_servo_top
Vshort shorted x 0
xm3_top_sensed shorted gate_top x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

* Y at rest with X at VBIAS_MIN for 5 kOhm and IREF from X into Y
Ex_min x_min 0 vol='5k * iref + 50m'
xm3_min y_min gate x_min 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Iy_min y_min 0 {iref}

.control
set noaskquit
op
let vdd_level = v(vdd)
let vb = v(vbias)
let t = v(top)
let i_stack = @m.xstack.xbottom.msky130_fd_pr__nfet_01v8_lvt[id]
let vb_review = v(vbias_review)
let i_review = @m.xstack_review.xbottom.msky130_fd_pr__nfet_01v8_lvt[id]
let vb_long = v(vbias_long)
let i_long = @m.xstack_long.xbottom.msky130_fd_pr__nfet_01v8_lvt[id]
let vb_triode = v(vbias_triode)
let i_triode = @m.xstack_triode.xbottom.msky130_fd_pr__nfet_01v8_lvt[id]
let vb = vb * 1000
let t = t * 1000
let vb_review = vb_review * 1000
let vb_long = vb_long * 1000
let vb_triode = vb_triode * 1000
let i_stack = i_stack * 1e6
let i_review = i_review * 1e6
let i_long = i_long * 1e6
let i_triode = i_triode * 1e6
echo "stack.vbias_mv = $&vb"
echo "stack.top_mv = $&t"
echo "stack.current_ua = $&i_stack"
echo "stack_review.vbias_mv = $&vb_review"
echo "stack_review.current_ua = $&i_review"
echo "stack_long.vbias_mv = $&vb_long"
echo "stack_long.current_ua = $&i_long"
echo "stack_triode.vbias_mv = $&vb_triode"
echo "stack_triode.current_ua = $&i_triode"

* square law with each device's own threshold: (a - x)^2 = 2 b x - x^2, a = VDD - VTtop, b = VDD - VTbottom
let vt_top = @m.xstack.xtop.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_bottom = @m.xstack.xbottom.msky130_fd_pr__nfet_01v8_lvt[vth]
let a = vdd_level - vt_top
let b = vdd_level - vt_bottom
let hand = 1000 * ((a + b) - sqrt((a + b)^2 - 2 * a^2)) / 2
echo "stack.vbias_square_law_mv = $&hand"

let m_a1 = 1000 * v(a1)
let m_a1_well = 1000 * v(a1_well)
let m_a2 = 1000 * v(a2)
let m_a2_well = 1000 * v(a2_well)
let m_servo = 1000 * v(servo_in)
echo "vbias_max.a1_mv = $&m_a1"
echo "vbias_max.a1_well_vdd_mv = $&m_a1_well"
echo "vbias_max.a2_mv = $&m_a2"
echo "vbias_max.a2_well_vdd_mv = $&m_a2_well"
echo "vbias_max.servo_mv = $&m_servo"
let tail_vsd = 1000 * (vdd_level - v(pair))
echo "vbias_max.pair_tail_vsd_mv = $&tail_vsd"

let rres = (v(xservo.rtop) - v(xservo.bottom)) / 2u / 1000
let drop = 1000 * (v(xservo.top) - v(xservo.bottom))
let vg = v(gate)
let gate_margin = 1000 * (vdd_level - 0.1 - vg)
let r3_gds = 1 / @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] / 1000
let i_top = 1e6 * -i(vy_top)
let y_min = 1000 * v(y_min)
echo "m3.resistor_kohm = $&rres"
echo "m3.replica_drop_mv = $&drop"
echo "m3.gate_v = $&vg"
echo "m3.gate_margin_mv = $&gate_margin"
echo "m3.r3_gds_kohm = $&r3_gds"
let top_sensed = 10 / @m.xm3_top_sensed.msky130_fd_pr__nfet_01v8_lvt[gds] / (v(xservo_top.rtop) - v(d)) * 2u
echo "m3.top_sensed_r3_over_resistor = $&top_sensed"
echo "m3.current_y_at_vdd_ua = $&i_top"
echo "window.y_at_vbias_min_mv = $&y_min"

* M3 from small signal to IREF in each direction: -IREF is Q high with beta = 1
dc iy -0.1u 0.1u 0.1u
let r3 = (v(y)[2] - v(y)[0]) / 0.2u
let r3_k = r3 / 1000
let ratio = r3_k / op1.rres * 10
echo "m3.r3_kohm = $&r3_k"
echo "m3.r3_over_resistor = $&ratio"

dc iy -10.1u -9.9u 0.1u
let y_beta = 1000 * v(y)[1]
let chord_beta = (v(x)[1] - v(y)[1]) / 10u / dc1.r3
let g_beta = 0.2u / (v(y)[2] - v(y)[0]) * dc1.r3
echo "m3.y_rest_beta_mv = $&y_beta"
echo "m3.chord_beta = $&chord_beta"
echo "m3.gds_beta = $&g_beta"

dc iy 9.9u 10.1u 0.1u
let y_alpha = 1000 * v(y)[1]
let chord_alpha = (v(y)[1] - v(x)[1]) / 10u / dc1.r3
let g_alpha = 0.2u / (v(y)[2] - v(y)[0]) * dc1.r3
echo "m3.y_rest_alpha_mv = $&y_alpha"
echo "m3.chord_alpha = $&chord_alpha"
echo "m3.gds_alpha = $&g_alpha"

* window for a nominal R3 that the resistor scales as it scales the 5 kOhm design
foreach nominal 4 5 6 8
  let low = $nominal * dc1.r3_k / 5 * 10 + 50
  let margin_low = op1.vb - low
  echo "window.vbias_min_mv_r$nominal = $&low"
  echo "window.margin_min_mv_r$nominal = $&margin_low"
end
let margin_a1 = op1.m_a1 - op1.vb
let margin_a2 = op1.m_a2 - op1.vb
echo "window.margin_max_a1_mv = $&margin_a1"
echo "window.margin_max_a2_mv = $&margin_a2"
.endc
.end
