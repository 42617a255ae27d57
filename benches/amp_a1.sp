* A1 alone: open-loop gain with the load at Y, output current when overdriven, supply current

.param ibias = 0.5u
.param cy = 300f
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
* The inductor closes the loop at DC only, so the AC source sees the open-loop gain.
Vsupply supply 0 {vdd}
Ibias supply bias {ibias}
xdut vbias inn y bias supply 0 amp_a1
Lloop y inn 1g
Cinject inn drive 1
Vdrive drive 0 dc 0 ac 1
Cy y 0 {cy}

* SOURCING, WITH Y HELD AT VDD/2 AND X BELOW VBIAS
Ibias_source vdd bias_source {ibias}
Vx_source x_source vbias {-overdrive}
xsource vbias x_source y_source bias_source vdd 0 amp_a1
Vy_source y_source 0 {vdd / 2}

* SINKING, WITH Y HELD AT 0.1 V AND X ABOVE VBIAS
Ibias_sink vdd bias_sink {ibias}
Vx_sink x_sink vbias {overdrive}
xsink vbias x_sink y_sink bias_sink vdd 0 amp_a1
Vy_sink y_sink 0 0.1

.control
set noaskquit
op
let quiescent = -i(vsupply) * 1e6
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
ac dec 40 1k 1g
let loop = -v(y) / v(drive)
let gain_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gbw when gain_db=0 fall=1
meas ac phase_at find phase at=gbw
meas ac dc_gain find gain_db at=1k
let gbw_mhz = gbw / 1e6
let pm = 180 + phase_at
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&pm"
echo "dc_gain_db = $&dc_gain"
.endc
.end
