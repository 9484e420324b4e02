.subckt vga_caps xp xn b0p ca0p b0n ca0n vss
xap xp ca0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbp1 xp b0p_0_1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbp2 b0p_0_1 b0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xan xn ca0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbn1 xn b0n_0_1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbn2 b0n_0_1 b0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwp b0p_0_1 vss 50f
cwn b0n_0_1 vss 50f
cwx xp xn 30f
cws xp vss 200f
.ends vga_caps
