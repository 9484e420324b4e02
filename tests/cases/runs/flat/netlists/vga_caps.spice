* vga_caps, extracted by Magic
.subckt vga_caps xp xn b0p b0n vss
X0 xp b0p_0_1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 b0p_0_1 b0p sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 xn b0n_0_1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 b0n_0_1 b0n sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 xp b0p_0_1 2.46117e-15
Cw1 xn b0n_0_1 2.46117e-15
Cw2 vss xp 2.4443e-13
Cw3 vss xn 2.4443e-13
.ends vga_caps
