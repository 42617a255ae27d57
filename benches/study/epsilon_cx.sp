* C_X of the epsilon study part by part, with alpha at code 7 and M3 at zero VDS, as at the trip

* raisize predict includes this after the corner, the divider (mocd3) and A1, and sets
* vbias_level, m3_gate and iref. Each part hangs on x through its own 0 V source.
.param cbench = 100f

Vdd vdd 0 {vdd}
Vbias vbias 0 {vbias_level}
Ed d 0 vbias 0 1
Vgate gate 0 {m3_gate}
Vy y 0 {vbias_level}
Vx x 0 dc {vbias_level} ac 1

* PARTS
Vbench x x_bench 0
Cbench x_bench 0 {cbench}
Vdivider x x_divider 0
Iain ain 0 {iref}
Ibin vdd bin {iref}
xdivider ain bin x_divider d vdd 0 0 vdd vdd vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd 0 mocd3
Va1 x x_a1 0
Ibias vdd bias 0.5u
xamp vbias x_a1 xf y bias vdd 0 amp_a1
Rleak xf 0 1t
Vm3 x x_m3 0
xm3 y gate x_m3 0 sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1

.control
set noaskquit
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let bench = imag(i(vbench)) * scale
let divider = imag(i(vdivider)) * scale
let a1 = imag(i(va1)) * scale
let m3 = imag(i(vm3)) * scale
echo "cx.bench_ff_1mhz = $&bench"
echo "cx.divider_ff_1mhz = $&divider"
echo "cx.a1_ff_1mhz = $&a1"
echo "cx.m3_ff_1mhz = $&m3"
ac lin 1 30meg 30meg
let scale = 1e15 / (2 * pi * 30e6)
let bench = imag(i(vbench)) * scale
let divider = imag(i(vdivider)) * scale
let a1 = imag(i(va1)) * scale
let m3 = imag(i(vm3)) * scale
echo "cx.bench_ff_30mhz = $&bench"
echo "cx.divider_ff_30mhz = $&divider"
echo "cx.a1_ff_30mhz = $&a1"
echo "cx.m3_ff_30mhz = $&m3"
.endc
.end
