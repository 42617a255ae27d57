* A1 as a follower of VBIAS: its offset, one value a mismatch sample

.param ibias = 0.5u

Vdd vdd 0 {vdd}
Ifeed feed 0 10u
xfeed_ref feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xfeed top feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xtop top vdd vbias 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xbottom vbias vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4

Ibias vdd bias {ibias}
xdut vbias out xf out bias vdd 0 amp_a1

* X_F is reached only through the filter resistor, whose model let it run off to about 1e14 V
* in a false operating point. A 1 TOhm leak rules that out and moves X_F by under 0.1 uV.
Rleak xf 0 1t

.control
set noaskquit
op
let offset = (v(out) - v(vbias)) * 1e3
* A railed auxiliary amplifier no longer nulls the offset, so its output level is printed too.
let aux_out = v(xdut.auxo2) * 1e3
echo "offset_mv = $&offset"
echo "aux_out_mv = $&aux_out"
.endc
.end
