* The A1 loop of the epsilon study: M3, the dividers at a = b = 7 and the bench's pin capacitance

* raisize predict includes this after the corner, the divider (mocd3) and A1, and sets
* vbias_level, m3_gate and iref. A1 sits between vbias, x and y, and q comes from the comparator
* or from a fixed source.
.param cbench = 100f
.param cy = 600f $ A2's input

Vdd vdd 0 {vdd}
Vbias vbias 0 {vbias_level}
Ed d 0 vbias 0 1

* M3 AT THE CONSTANT-R3 OPERATING POINT
* The gate is fixed at the servo's operating point; the servo's ideal amplifier has no dynamics
* and would ring numerically in a transient.
Vgate gate 0 {m3_gate}
xm3 y gate x 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1
Cy y 0 {cy}

* SUMMING NODE
* The input enters through vsense, so that i(vsense) is IIN.
Cbench x 0 {cbench}
Vsense drive x 0

* DIVIDERS
* Code 7 on both ladders, each gated by its enable; alpha is on while q is low. The bit lines
* have drivers with 0.3 ns edges.
Iain ain 0 {iref}
Ibin vdd bin {iref}
Bdrive drive_level 0 V = v(q)
Rdrive drive_level qd 1k
Cdrive qd 0 300f
Bena ena 0 V = v(vdd) - v(qd)
Bena_n ena_n 0 V = v(qd)
xdivider ain bin x d ena ena_n qd ena ena ena ena ena_n ena_n ena_n qd qd qd ena ena ena vdd 0 mocd3
