* A1 in its loop through M3 and C_X, with a loop-gain probe at Y, at one corner

* The run folder holds corner.spice, op_parts.sp, amp_a1.spice and prediction.spice, which
* gives gbw_predicted (Hz) from amp_a1.predicted.
.include corner.spice
.include op_parts.sp
.include amp_a1.spice
.include prediction.spice

* C_X is the bench's 100 fF and the dividers of 2.2/1.1 um units at ss_hot. A1's input, M3 and
* the clamp add their own as devices. C_Y is A2's input.
.param cx = 386.5f
.param cy = 600f

Vdd vdd 0 {vdd}
xstack vdd vbias top vbias_stack
Cvbias vbias 0 5p

* M3 AT ZERO VDS, ITS GATE FROM THE CONSTANT-R3 SERVO
Ed d 0 vbias 0 1
xservo vdd d gate r3_servo
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Cx x 0 {cx}

* A1 AND THE PROBE
* Vinj breaks the loop at Y in series, Iinj injects into the load side (Middlebrook).
Ibias vdd bias 0.5u
xamp vbias x xf yo bias vdd 0 amp_a1
Rleak xf 0 1t
Vinj yo y dc 0 ac 1
Iinj 0 y dc 0 ac 0
Cy y 0 {cy}

* A LOOP OF KNOWN GAIN, FOR THE PROBE'S OWN CHECK
* T = gm Ro / (1 + s Ro C): 1 mS, 100 kOhm and 1 pF
Gcheck check_a 0 check_b 0 1m
Rcheck check_a 0 100k
Vcheck check_a check_b dc 0 ac 1
Icheck 0 check_b dc 0 ac 0
Ccheck check_b 0 1p

.control
set noaskquit
op
let r3_kohm = 1e-3 / @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "probe.r3_kohm = $&r3_kohm"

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
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let crossover_mhz = crossover / 1e6
let margin = 180 + phase_at
let pm = margin - 360 * ceil((margin - 180) / 360)
echo "probe.crossover_mhz = $&crossover_mhz"
echo "probe.phase_margin_deg = $&pm"

* A1'S GBW A DECADE BELOW THE CROSSOVER
* The crossover also holds the pole of R3 with C_X and the zero of the nulling resistor, so it is
* no reading of A1's GBW. A decade below it M3 and C_X pass the loop whole.
let loop_gbw = mag(loop) * frequency
let decade = crossover / 10
meas ac gbw_hz find loop_gbw at=decade
let gbw_mhz = gbw_hz / 1e6
let predicted_mhz = gbw_predicted / 1e6
let ratio = gbw_hz / gbw_predicted
echo "probe.gbw_mhz = $&gbw_mhz"
echo "probe.predicted_mhz = $&predicted_mhz"
echo "probe.ratio = $&ratio"

* CHECK LOOP AGAINST ITS KNOWN GAIN AT 10 MHZ
let w = 2 * pi * frequency
let check_known = 1m * 100k / (1 + j(w) * 100k * 1p)
let check_miss = 100 * (mag(loop_check) / mag(check_known) - 1)
meas ac check_miss_pct find check_miss at=10e6
echo "probe.check_miss_pct = $&check_miss_pct"
.endc
.end
