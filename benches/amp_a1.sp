* A1 alone: open-loop gain with its load at Y, output current when overdriven, supply current

.param ibias = 0.5u
.param cy = 600f
.param overdrive = 200m

* VBIAS FROM THE CHOSEN STACK
* The feed's reference current stands for the branch that the pin current forces, and the
* capacitor for the MOS capacitor that holds VBIAS in the block.
Vdd vdd 0 {vdd}
Ifeed feed 0 10u
xfeed_ref feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xfeed top feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xtop top vdd vbias 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xbottom vbias vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Cvbias vbias 0 5p

* OPEN LOOP
* The inductor closes the loop at DC only, so the AC source sees the open-loop gain. It is
* 1 TH because the auxiliary amplifier keeps its gain down to about 1 Hz.
Vsupply supply 0 {vdd}
Ibias supply bias {ibias}
xdut vbias inn xf y bias supply 0 amp_a1
Lloop y inn 1t
Cinject inn drive 1
Vdrive drive 0 dc 0 ac 1

* X_F is reached only through the filter resistor, whose model let it run off to about 1e14 V
* in a false operating point. A 1 TOhm leak rules that out and moves X_F by under 0.1 uV.
Rleak xf 0 1t

* LOAD AT Y
* M3's source follows Y, so its channel carries no current at DC or in AC and only its drain
* capacitance loads Y.
Cy y 0 {cy}
xm3 y g3 m3s 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Vg3 g3 0 0.85
Em3s m3s 0 y 0 1

* SOURCING, WITH Y HELD AT VDD/2 AND X BELOW VBIAS
* X is set from a copy of VBIAS, because the clamp current that X takes in would otherwise
* flow into the stack.
Ecopy vbias_copy 0 vbias 0 1
Ibias_source vdd bias_source {ibias}
Vx_source x_source vbias_copy {-overdrive}
xsource vbias x_source x_source y_source bias_source vdd 0 amp_a1
Vy_source y_source 0 {vdd / 2}

* SINKING, WITH Y HELD AT 0.1 V AND X ABOVE VBIAS
Ibias_sink vdd bias_sink {ibias}
Vx_sink x_sink vbias_copy {overdrive}
xsink vbias x_sink x_sink y_sink bias_sink vdd 0 amp_a1
Vy_sink y_sink 0 0.1

.control
set noaskquit
op
let quiescent = -i(vsupply) * 1e6
* The clamp conducts from Y into X while sourcing. It sits inside the cell, so the current in
* Vy_source is already the output current less the clamp's drain current.
let source = i(vy_source) * 1e6
let sink = -i(vy_sink) * 1e6
let y_rest = v(y) * 1e3
let vbias_mv = v(vbias) * 1e3
* A1 has no layout yet, so its devices keep their schematic names.
let input_cgg = @m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e15
echo "quiescent_ua = $&quiescent"
echo "source_ua = $&source"
echo "sink_ua = $&sink"
echo "y_rest_mv = $&y_rest"
echo "vbias_mv = $&vbias_mv"
echo "input_cgg_ff = $&input_cgg"

* OPEN-LOOP RESPONSE
ac dec 40 10m 1g
let loop = -v(y) / v(drive)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gbw when gain_db=0 fall=1
meas ac phase_at find phase at=gbw
meas ac dc_gain find gain_db at=10m
let gbw_mhz = gbw / 1e6

* The auxiliary loop adds whole turns to the phase below the crossover, so the margin is
* brought into (-180, 180].
let pm = 180 + phase_at
let pm = pm - 360 * ceil((pm - 180) / 360)
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&pm"
echo "dc_gain_db = $&dc_gain"
.endc
.end
