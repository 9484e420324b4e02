.subckt vga_sw_1_3 a b on off vdd vss
xn a on b vdd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends vga_sw_1_3
