* two_nfets: a small case for the SPICE writer
* Written by raisize from the cell description; do not edit.

.subckt two_nfets in out vss
XTOP out in mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.4600 as=0.4600 pd=2.92 ps=2.92
XBOTTOM mid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 nf=2 ad=0.1932 as=0.3864 pd=1.76 ps=3.52
.ends two_nfets
