* vga_sw_38_114, stand-in for the extracted cell, one-finger devices of at most 20 um
.subckt vga_sw_38_114 a b on off vdd vss
X0 a on b vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X1 a on b vss sky130_fd_pr__nfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X2 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X3 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X4 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X5 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X6 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
X7 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.51 pd=38.58 as=5.51 ps=38.58 w=19 l=0.5
.ends
