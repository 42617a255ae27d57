* A1 with its aux held at an operating point under a 1 MHz sine in the Schmitt trigger's summing loop

.include corner.spice
.include epsilon_parts.sp
.include mocd3.spice
.include amp_a1.spice
.include bias.spice
.include shift.spice

.param iref = 10u
.param frequency = 1meg
.param cbench = 100f
.param cy = 600f

* RUN LENGTH AND WINDOW
.csparam period = {1 / frequency}
.csparam periods = 8
.csparam window = 2
.csparam points = 5000

Vdd vdd 0 {vdd}

* VBIAS AND M3
* Both come from the operating point of the stack and the constant-R3 servo in bias.spice. The
* servo itself stays out, because its ideal amplifier rings numerically in a transient.
Vbias vbias 0 {vbias_level}
Ed d 0 vbias 0 1
Vgate gate 0 {m3_gate}
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

* A1
* The copy of A1 has an XCM of 1000 times the area, so the charge on the aux's integrator holds
* through the run, and a source of aux_shift (shift.spice) from VBIAS to the aux's gate. auxo2
* still moves about 0.1 mV a period, as much as with XCM as written.
Ibias vdd bias 0.5u
xamp vbias x xf y bias vdd 0 amp_a1
Rleak xf 0 1t $ keeps the filter's model out of a false operating point
Cy y 0 {cy} $ A2's input

* SUMMING NODE
* The sine starts at its negative peak, where the loop has one state only. i(vsense) is the
* input current.
Iin 0 drive dc 0 SIN(0 {1.2 * iref} {frequency} 0 0 -90)
Vsense drive x 0
Cbench x 0 {cbench}

* DIVIDERS AT CODE 7
* Alpha is on while q is low. The bit lines have drivers with 0.3 ns edges.
Iain ain 0 {iref}
Ibin vdd bin {iref}
Bdrive drive_level 0 V = v(q)
Rdrive drive_level qd 1k
Cdrive qd 0 300f
Bena ena 0 V = v(vdd) - v(qd)
Bena_n ena_n 0 V = v(qd)
xdivider ain bin x d ena ena_n qd ena ena ena ena ena_n ena_n ena_n qd qd qd ena ena ena vdd 0 mocd3

* COMPARATOR IN A2'S PLACE
xcompare y vbias q vdd comparator

.control
set noaskquit
option method=gear

* KLU is left out, because with the held XCM it stops at fs_cold with a timestep too small near
* XSTAGE. The default solver takes twice as long.

* TRANSIENT
let step = period / points
let stop = periods * period
set step = "$&step"
set stop = "$&stop"
tran $step $stop 0 $step

* The transient opens a plot of its own, so stop is set again there.
let stop = periods * period
let vbias_level = v(vbias)[0]
let half = v(vdd)[0] / 2
set half = "$&half"
let start = stop - window * period
set start = "$&start"

* OPERATING POINT OF THE AUX
let shift_mv = 1e3 * (v(xamp.aux_gate)[0] - vbias_level)
let xf_start_mv = 1e3 * (v(xf)[0] - vbias_level)
echo "aux.shift_mv = $&shift_mv"
echo "aux.xf_start_mv = $&xf_start_mv"

* HISTORY
* One line a period: index, then the means of v(auxo2), X - VBIAS and X_F - VBIAS in mV.
echo "period auxo2_mv x_mv xf_mv" > settling.txt
let index = 0
while index lt periods
  let from = index * period
  let to = from + period
  set from = "$&from"
  set to = "$&to"
  unlet auxo2_avg x_avg xf_avg
  meas tran auxo2_avg avg v(xamp.auxo2) from=$from to=$to
  meas tran x_avg avg v(x) from=$from to=$to
  meas tran xf_avg avg v(xf) from=$from to=$to
  let auxo2_mv = 1e3 * auxo2_avg
  let x_mv = 1e3 * (x_avg - vbias_level)
  let xf_mv = 1e3 * (xf_avg - vbias_level)
  echo "$&index $&auxo2_mv $&x_mv $&xf_mv" >> settling.txt
  let index = index + 1
end

* SWITCHINGS IN THE WINDOW
let high = v(q) gt half
let n = length(high)
let change = high[1,n-1] - high[0,n-2]
let inside = time[1,n-1] ge start
let rises = mean((change gt 0.5) * inside) * (n - 1)
let falls = mean((change lt -0.5) * inside) * (n - 1)
let rises_per_period = rises / window
let falls_per_period = falls / window
echo "aux.rises_per_period = $&rises_per_period"
echo "aux.falls_per_period = $&falls_per_period"

* TRIPS
* The k-th switching after the window opens is taken for the k-th period's, which holds while
* q switches once each way a period. Each trip is cleared first, so that a missed one cannot
* leave the last period's value in the sums.
let rise_sum = 0
let fall_sum = 0
let rise_low = 1
let rise_high = -1
let fall_low = 1
let fall_high = -1
let k = 1
while k le window
  set count = "$&k"
  unlet rise_trip fall_trip
  meas tran rise_trip find i(vsense) when v(q)=$half rise=$count td=$start
  meas tran fall_trip find i(vsense) when v(q)=$half fall=$count td=$start
  let rise_sum = rise_sum + rise_trip
  let fall_sum = fall_sum + fall_trip
  let rise_low = (rise_trip lt rise_low) * rise_trip + (rise_trip ge rise_low) * rise_low
  let rise_high = (rise_trip gt rise_high) * rise_trip + (rise_trip le rise_high) * rise_high
  let fall_low = (fall_trip lt fall_low) * fall_trip + (fall_trip ge fall_low) * fall_low
  let fall_high = (fall_trip gt fall_high) * fall_trip + (fall_trip le fall_high) * fall_high
  let k = k + 1
end
let rise_ua = 1e6 * rise_sum / window
let fall_ua = 1e6 * fall_sum / window
let rise_spread_na = 1e9 * (rise_high - rise_low)
let fall_spread_na = 1e9 * (fall_high - fall_low)
echo "aux.rise_ua = $&rise_ua"
echo "aux.fall_ua = $&fall_ua"
echo "aux.rise_spread_na = $&rise_spread_na"
echo "aux.fall_spread_na = $&fall_spread_na"

* MEANS IN THE WINDOW
meas tran x_mean avg v(x) from=$start to=$stop
meas tran xf_mean avg v(xf) from=$start to=$stop
let x_mean_mv = 1e3 * (x_mean - vbias_level)
let xf_mean_mv = 1e3 * (xf_mean - vbias_level)
echo "aux.x_mean_mv = $&x_mean_mv"
echo "aux.xf_mean_mv = $&xf_mean_mv"

* RANGE OF Y IN THE WINDOW
meas tran y_low min v(y) from=$start to=$stop
meas tran y_high max v(y) from=$start to=$stop
echo "aux.y_min = $&y_low"
echo "aux.y_max = $&y_high"

* AUX DRIFT OVER THE RUN
let aux_first = v(xamp.auxo2)[0]
meas tran aux_last avg v(xamp.auxo2) from=$start to=$stop
let aux_mv = 1e3 * aux_last
let aux_drift_mv = 1e3 * (aux_last - aux_first)
echo "aux.auxo2_mv = $&aux_mv"
echo "aux.auxo2_drift_mv = $&aux_drift_mv"
.endc
.end
