* A3 as a follower of VBIAS: its offset, one value a mismatch sample

.param ibias = 0.5u

Vdd vdd 0 {vdd}
Ifeed feed 0 10u
xfeed_ref feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xfeed top feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xtop top vdd vbias 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xbottom vbias vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4

Ibias vdd bias {ibias}
xdut vbias out out bias vdd 0 amp_a3

.control
set noaskquit
op
let offset = (v(out) - v(vbias)) * 1e3
echo "offset_mv = $&offset"
.endc
.end
