* Study elements of the epsilon study, never signed-off views

* A1 AS AN INTEGRATOR
* Unity-gain frequency gbw, a second pole p2 and a DC gain of 1e4. A smooth 100 mS clamp holds
* the state between 50 mV and VDD - 100 mV, so that it does not wind up at the sine's peaks.
.subckt integrator plus minus out vdd gbw=36meg p2=97meg
Gint 0 state plus minus 1m
Cint state 0 {1m / (6.283185307 * gbw)}
Rint state mid 10meg
Vmid mid 0 0.6
Bclamp state 0 I = 0.1 * (softplus(v(state) - v(vdd) + 0.1) - softplus(0.05 - v(state)))
.func softplus(u) = max(u, 0) + 1m * ln(1 + exp(-abs(u) / 1m))
Epole pole_in 0 state 0 1
Rpole pole_in pole 1k
Cpole pole 0 {1 / (6.283185307 * p2 * 1k)}
Eout out_level 0 pole 0 1
Rout out_level out 100
.ends

* IDEAL COMPARATOR IN A2'S PLACE
* q is high while y is below vbias. It decides within about 0.1 ns, with 0.5 mV of hysteresis,
* and holds each decision against y for about 10 ns (q_late), so that the dividers' kick at x
* cannot undo it at once, as A2's own delay would not. The runs use gear integration, because
* the trapezoidal rule rings on this steep element.
.subckt comparator y vbias q vdd hysteresis=0.5m hold=0.5 width=50u
Bq q_level 0 V = v(vdd) / 2 * (1 + tanh((v(vbias) - v(y) + hysteresis * (2 * v(q) / v(vdd) - 1)
+ + hold * (v(q) - v(q_late)) / v(vdd)) / width))
Rq q_level q 1k
Cq q 0 100f
Rlate q q_late 1k
Clate q_late 0 10p
.ends
